[size
offset_aim_mv = 6
