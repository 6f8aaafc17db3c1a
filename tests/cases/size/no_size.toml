# Test case of chavra size: the application conditions without a size section
# Application conditions of the comparator. Every limit is read from signoff/comparator.limits.toml.

[budget]
# The comparator sees inputs over the 0.3 V to 0.9 V common-mode range, which we take as its full scale
full_scale_v = 0.6
# 10 to 90 percent of 1.2 V, the swing over which the dc_gain row measures the gain
output_swing_v = 0.96
# Input noise counts in the window at this multiple of its rms value
noise_peak = 3

[stages]
# The design may keep another stage count than the one of least delay while its solved chain delay
# stays within this fraction of the least
delay_margin = 0.03

[trim]
bits = 4
# Half of this step leaves 0.1 mV of the trimmed offset limit for noise and the carry error
step_aim_mv = 0.8
# The range must cover |mean| plus this many sigma of the untrimmed offset
range_sigmas = 4

# Expected untrimmed offset at the worse end of the common-mode range. The sigma is a third of the
# 10.1 mV that a 30-sample schematic run of the first sizing gave, a run made outside the repository
# that recorded no mean, so the mean is taken as zero until the offset bench measures both.
[offset]
mean_mv = 0.0
sigma_mv = 3.37

