# Device MN1 has a length that is not a number
[comparator]
stages = 3

[device.MN1]
model = "nfet_01v8_lvt"
role = "signal"
w = 2.5
l = "two"
nf = 8
