# The typical corner and one common mode of the dc_gain, delay_5mv and offset_untrimmed rows, for the chavra predict tests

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

[[spec]]
name = "offset_untrimmed"
figure = "offset.vos_mv"
min = -9
max = 9
unit = "mV"
samples = 40
statistic = "3sigma"
at = {icm = [0.6]}
