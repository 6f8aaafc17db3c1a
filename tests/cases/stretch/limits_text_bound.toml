# Stretch rows of signoff/comparator.limits.toml, with one binding row that the check skips

kind = "analog"
kit = "sky130"

[[spec]]
name = "delay_5mv"
figure = "delay.tpd_5mv_ns"
max = 500
unit = "ns"
about = "Propagation delay at 5 mV overdrive beyond the threshold into 20 fF, worse edge"
at = {icm = [0.3, 0.45, 0.5, 0.55, 0.6, 0.75, 0.9], cload = ["20f"]}

[[spec]]
name = "delay_spread"
figure = "delay.spread_ns"
max = 200
unit = "ns"
about = "Propagation delay at 5 mV less that at 500 mV overdrive, worse edge"
stretch = true
at = {icm = [0.3, 0.45, 0.5, 0.55, 0.6, 0.75, 0.9], cload = ["20f"]}

[[spec]]
name = "input_noise"
figure = "noise.vn_uvrms"
max = "150"
unit = "uVrms"
about = "Input-referred noise integrated from 10 Hz to 100 kHz"
stretch = true
at = {icm = [0.3, 0.6, 0.9]}

[[spec]]
name = "trim_range_corners"
figure = "trim.range_mv"
min = 9
unit = "mV"
about = "Trim range at every corner"
stretch = true
at = {icm = [0.3, 0.6, 0.9]}

[[spec]]
name = "trim_step_corners"
figure = "trim.step_mv"
max = 1.0
unit = "mV"
about = "Trim step at every corner"
stretch = true
at = {icm = [0.3, 0.6, 0.9]}
