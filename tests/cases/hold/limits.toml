# The two Monte Carlo rows of signoff/comparator.limits.toml, cut to 2 samples at 0.3 and 0.6 V

kind = "analog"
kit = "sky130"

[[spec]]
name = "offset_untrimmed"
figure = "offset.vos_mv"
min = -9
max = 9
unit = "mV"
samples = 2
statistic = "3sigma"
at = {icm = [0.3, 0.6]}

[[spec]]
name = "offset_trimmed"
figure = "trimmed.residual_mv"
min = -0.5
max = 0.5
unit = "mV"
samples = 2
at = {icm = [0.3, 0.6]}
