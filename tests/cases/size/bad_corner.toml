# Test case of chavra size: specs/comparator.toml with a delay corner that the limits do not hold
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

# First-stage sizing of chavra size. Each part is a finger of w by l um, and the search takes its
# finger count from nf. A load is the finger counts of the diode, the cross-coupled device (0 for
# none) and the bleed on each side; every device of a load pair has two fingers or more, so that
# the pair shares its centroid in the layout. The bleeds are bleed_l long, the length of the VBN
# reference diode that they mirror. The NMOS tail mirrors the switched PMOS tail current from
# diode_nf fingers into nf fingers. The lists hold the candidates that the design notes give
# (docs/design.md, First-stage sizing).
[size]
# Predicted 3 sigma of the untrimmed offset at each common mode of its row. The least area that
# meets it is chosen, or the least 3 sigma when no candidate that meets the other aims reaches it.
offset_aim_mv = 6.0
# The two pairs' gm at the ends of the common-mode range, and the current into each load node over it
gm_match = 0.05
load_match = 0.05
# Least fraction of its code-zero current that each first-stage diode keeps at codes -15 and +15
trim_keep = 0.5
# Largest cross-coupled to diode width ratio: at 1 the stage latches and has hysteresis
feedback_max = 0.8
# The supply at the threshold point stays this fraction under the supply_current limit at every
# locked corner, for the peak of the dc bench's sweep through the threshold
supply_margin = 0.01
# The predicted 5 mV delay stays this fraction under the delay_5mv limit at these corners and
# common modes, where the delay bench finds its largest figures
delay_margin = 0.03
delay_corners = ["nokit_slow"]
delay_icm = [0.6, 0.75, 0.9]
# Whole block, at the densities that the next layout can reach (architecture, Layout): about 5 um2
# of cell for each um2 of gate in the front and 3 to 4 in the rest, and the resistor bodies of RB
# and RC drawn at 2.8 times their area (the 1590 um2 of RC over its 570 um2 of body)
area_aim_um2 = 10000
front_density = 5.0
rest_density = 3.5
resistor_density = 2.8

[size.tail_p]
w = 4.0
l = 2.0
nf = [24, 25, 26]

[size.input_p]
w = 5.0
l = 1.0
nf = [32]

[size.input_n]
w = 1.0
l = 4.0
nf = [10, 12]

[size.tail]
w = 1.0
l = 4.0
diode_nf = 11
nf = [11, 12]

[size.mirror]
w = 2.0
l = 8.0
nf = [2]

[size.load]
w = 1.0
l = 4.0
bleed_l = 8.0
fingers = [[4, 2, 2], [5, 2, 3], [5, 3, 3], [6, 3, 3], [6, 3, 4], [5, 2, 2], [4, 0, 4]]
