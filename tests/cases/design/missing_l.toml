# Device MN1 has no length
[comparator]
stages = 3

[device.MN1]
model = "nfet_01v8_lvt"
role = "signal"
w = 2.5
nf = 8
