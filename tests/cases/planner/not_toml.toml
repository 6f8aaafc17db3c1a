[budget
full_scale_v = 0.6
