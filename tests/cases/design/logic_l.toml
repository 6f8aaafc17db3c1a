# A logic device at the nfet_01v8_lvt minimum length is allowed, one just under it is not
[comparator]
stages = 3

[device.MS0]
model = "nfet_01v8_lvt"
role = "logic"
w = 0.42
l = 0.14
nf = 1
