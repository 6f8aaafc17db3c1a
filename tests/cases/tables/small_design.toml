# One width of each low-threshold device, for a quick build of the tables

[comparator]
stages = 1

[device.MN]
model = "nfet_01v8_lvt"
role = "signal"
w = 2.5
l = 2.0
nf = 1

[device.MP]
model = "pfet_01v8_lvt"
role = "signal"
w = 5.0
l = 2.0
nf = 1

[trim]
unit = "MN"
bits = 4
dummies = 1
high_sinks = "OUTP"
