# One typical corner, for the table checks on made-up tables
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
