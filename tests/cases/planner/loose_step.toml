# Conditions with a step aim just looser than the 1.0 mV trim_step limit
[budget]
full_scale_v = 0.6
output_swing_v = 0.96
noise_peak = 3

[stages]
delay_margin = 0.05

[trim]
bits = 4
step_aim_mv = 1.01
range_sigmas = 4
residual_sigmas = 3
untrimmed_drift_mv = 0.1
trim_drift_mv = 0.05

[offset]
mean_mv = 0.0
sigma_mv = 3.37

