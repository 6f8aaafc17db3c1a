# A corner whose process names no section of the kit library
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "nokit"
vdd = 1.2
temp = 27
