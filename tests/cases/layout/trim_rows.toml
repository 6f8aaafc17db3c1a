# The trim array of 17 one-finger devices in two rows, which have no centre site for the odd finger
[comparator]
stages = 1

[device.MA]
model = "nfet_01v8_lvt"
role = "signal"
w = 2.5
l = 2.0
nf = 8

[device.MB]
model = "nfet_01v8_lvt"
role = "signal"
w = 2.5
l = 2.0
nf = 8

[device.MT]
model = "nfet_01v8_lvt"
role = "bias"
w = 1.0
l = 4.0
nf = 1

[[match]]
name = "input"
members = ["MA", "MB"]
rows = 2
dummies = 1

[trim]
unit = "MT"
bits = 4
dummies = 1
rows = 2
high_sinks = "OUTP"
