# Conditions with a residual sigma count under zero
[budget]
full_scale_v = 0.6
output_swing_v = 0.96
noise_peak = 3

[stages]
delay_margin = 0.05

[trim]
bits = 4
step_aim_mv = 0.8
range_sigmas = 4
residual_sigmas = -3
untrimmed_drift_mv = 0.1
trim_drift_mv = 0.05

[offset]
mean_mv = 0.0
sigma_mv = 2.0

