# The limits of tt.limits.toml without the delay_5mv row

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "dc_gain"
figure = "dc.gain_db"
min = 66
unit = "dB"
at = {icm = [0.6]}

