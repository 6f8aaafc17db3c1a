# Input device MN1 just under the shortest length of the gm/ID tables, 0.35 um
[comparator]
stages = 3

[device.MN1]
model = "nfet_01v8_lvt"
role = "signal"
w = 2.5
l = 0.34
nf = 8
