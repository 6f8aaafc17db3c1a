# A fixed design for the table checks' tests: the input pairs at W 2.5 um and 5 um, L 2 um, so that
# the made-up tables fit it whatever the sizing of design/comparator.toml becomes
# Chosen sizes of the comparator, the one source of its netlist and layout.
# Widths and lengths are in um; w is the width of one finger, nf the finger count.
# A resistor is nf segments of w by l in series.

[comparator]
stages = 3

# Front: input pairs, folded loads, trim sinks

[device.MN1]
model = "nfet_01v8_lvt"
role = "signal"
w = 2.5
l = 2.0
nf = 8

[device.MN2]
model = "nfet_01v8_lvt"
role = "signal"
w = 2.5
l = 2.0
nf = 8

[device.MP1]
model = "pfet_01v8_lvt"
role = "signal"
w = 5.0
l = 2.0
nf = 8

[device.MP2]
model = "pfet_01v8_lvt"
role = "signal"
w = 5.0
l = 2.0
nf = 8

[device.MPD1]
model = "pfet_01v8_lvt"
role = "signal"
w = 4.0
l = 2.0
nf = 2

[device.MPD2]
model = "pfet_01v8_lvt"
role = "signal"
w = 4.0
l = 2.0
nf = 2

[device.MPM1]
model = "pfet_01v8_lvt"
role = "signal"
w = 4.0
l = 2.0
nf = 2

[device.MPM2]
model = "pfet_01v8_lvt"
role = "signal"
w = 4.0
l = 2.0
nf = 2

[device.MND1]
model = "nfet_01v8_lvt"
role = "signal"
w = 1.0
l = 4.0
nf = 2

[device.MND2]
model = "nfet_01v8_lvt"
role = "signal"
w = 1.0
l = 4.0
nf = 2

[device.MNB1]
model = "nfet_01v8_lvt"
role = "bias"
w = 1.0
l = 8.0
nf = 5

[device.MNB2]
model = "nfet_01v8_lvt"
role = "bias"
w = 1.0
l = 8.0
nf = 5

[device.MT]
model = "nfet_01v8_lvt"
role = "bias"
w = 1.0
l = 4.0
nf = 1

# Bias reference

[device.MBPA]
model = "pfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 4

[device.MBPB]
model = "pfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 4

[device.MBNA]
model = "nfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 2

[device.MBNB]
model = "nfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 16

[device.RB]
model = "res_high_po"
role = "bias"
w = 0.35
l = 44.0
nf = 8

[device.MBS]
model = "nfet_01v8_lvt"
role = "bias"
w = 0.42
l = 2.0
nf = 1

[device.MBPN]
model = "pfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 1

[device.MBNN]
model = "nfet_01v8_lvt"
role = "bias"
w = 1.0
l = 8.0
nf = 1

[device.MBPT]
model = "pfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 1

[device.MBNT]
model = "nfet_01v8_lvt"
role = "bias"
w = 1.0
l = 4.0
nf = 8

[device.MBPC]
model = "pfet_01v8_lvt"
role = "bias"
w = 2.0
l = 2.0
nf = 1

[device.MBNC]
model = "nfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 4

[device.MBNF]
model = "nfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 2

[device.RC]
model = "res_high_po"
role = "bias"
w = 0.35
l = 44.0
nf = 37

[device.MBPO]
model = "pfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 23

[device.MBPU]
model = "pfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 1

[device.MBPS]
model = "pfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 2

[device.MBSA]
model = "nfet_01v8_lvt"
role = "bias"
w = 2.5
l = 2.0
nf = 3

[device.MBSB]
model = "nfet_01v8_lvt"
role = "bias"
w = 0.42
l = 2.0
nf = 1

[device.MBK]
model = "nfet_01v8_lvt"
role = "bias"
w = 5.0
l = 4.0
nf = 16

# Input tail and tail-current switch

[device.MPT]
model = "pfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 25

[device.MPS]
model = "pfet_01v8_lvt"
role = "signal"
w = 5.0
l = 2.0
nf = 8

[device.MNTD]
model = "nfet_01v8_lvt"
role = "bias"
w = 5.0
l = 1.0
nf = 5

[device.MNT]
model = "nfet_01v8_lvt"
role = "bias"
w = 5.0
l = 1.0
nf = 4

# Gain stages 2 to n

[device.MSP]
model = "pfet_01v8_lvt"
role = "signal"
w = 4.0
l = 1.0
nf = 2

[device.MSD]
model = "nfet_01v8_lvt"
role = "signal"
w = 1.0
l = 4.0
nf = 1

[device.MSB]
model = "nfet_01v8_lvt"
role = "bias"
w = 1.0
l = 8.0
nf = 4

[device.MST]
model = "pfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 24

# Clamps across the stage outputs

[device.MCL]
model = "nfet_01v8_lvt"
role = "signal"
w = 2.5
l = 0.5
nf = 1

# Output stage

[device.MOP]
model = "pfet_01v8_lvt"
role = "signal"
w = 2.0
l = 1.0
nf = 2

[device.MOL]
model = "nfet_01v8_lvt"
role = "signal"
w = 1.0
l = 2.0
nf = 1

[device.MOT]
model = "pfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 8

[device.MCN]
model = "nfet_01v8_lvt"
role = "signal"
w = 0.42
l = 1.0
nf = 1

[device.MCP]
model = "pfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 4

[device.MIP]
model = "pfet_01v8_lvt"
role = "signal"
w = 0.42
l = 0.35
nf = 1

[device.MIN]
model = "nfet_01v8_lvt"
role = "signal"
w = 0.42
l = 0.35
nf = 1

[device.MIPL]
model = "pfet_01v8_lvt"
role = "bias"
w = 4.0
l = 2.0
nf = 8

[device.MINL]
model = "nfet_01v8_lvt"
role = "bias"
w = 1.0
l = 8.0
nf = 8

# Trim switches

[device.MTS]
model = "nfet_01v8_lvt"
role = "logic"
w = 0.42
l = 1.0
nf = 1

[device.MTG]
model = "nfet_01v8_lvt"
role = "logic"
w = 0.42
l = 1.0
nf = 1

[device.MTIP]
model = "pfet_01v8_lvt"
role = "logic"
w = 0.42
l = 0.35
nf = 1

[device.MTIN]
model = "nfet_01v8_lvt"
role = "logic"
w = 0.42
l = 0.35
nf = 1

# Matched groups of the front, placed by the layout generator

[[match]]
name = "input_n"
members = ["MN1", "MN2"]
rows = 2
dummies = 1

[[match]]
name = "input_p"
members = ["MP1", "MP2"]
rows = 2
dummies = 1

[[match]]
name = "load_p"
members = ["MPD1", "MPD2", "MPM1", "MPM2"]
rows = 1
dummies = 1

[[match]]
name = "load_n"
members = ["MND1", "MND2", "MNB1", "MNB2"]
rows = 3
dummies = 1

[trim]
unit = "MT"
bits = 4
dummies = 1
high_sinks = "OUTP"
