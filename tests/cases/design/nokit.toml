# Device MN1 of a kit that does not exist
[comparator]
stages = 3

[device.MN1]
model = "nokit"
role = "signal"
w = 2.5
l = 2.0
nf = 8
