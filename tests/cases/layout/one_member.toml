# A matched group of one device, MA with 4 fingers in one row
[comparator]
stages = 1

[device.MA]
model = "nfet_01v8_lvt"
role = "bias"
w = 1.0
l = 4.0
nf = 4

[device.MT]
model = "nfet_01v8_lvt"
role = "bias"
w = 1.0
l = 4.0
nf = 1

[[match]]
name = "single"
members = ["MA"]
rows = 1
dummies = 1

[trim]
unit = "MT"
bits = 4
dummies = 1
high_sinks = "OUTP"
