# Finger count that is not a whole number
[comparator]
stages = 3

[device.MN1]
model = "nfet_01v8_lvt"
role = "signal"
w = 2.5
l = 2.0
nf = 7.5
