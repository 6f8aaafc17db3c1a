# A logic device just under the shortest length of the gm/ID tables, which binds every role
[comparator]
stages = 3

[device.MS0]
model = "nfet_01v8_lvt"
role = "logic"
w = 0.42
l = 0.34
nf = 1
