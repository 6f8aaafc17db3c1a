# The matched group gives its row count as a word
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
rows = "two"
dummies = 1

[trim]
unit = "MT"
bits = 4
dummies = 1
high_sinks = "OUTP"
