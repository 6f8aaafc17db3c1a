# The limits of tt.limits.toml without the offset_untrimmed row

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

[[spec]]
name = "delay_5mv"
figure = "delay.tpd_5mv_ns"
max = 500
unit = "ns"
at = {icm = [0.6], cload = ["20f"]}
