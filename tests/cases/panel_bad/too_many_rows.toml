# bad panel file: key rows
name = "panel_32in"
row_time_us = 3.6
rp_kohm = 3.0
cp_pf = 220.0
rows = 5001
routing_kohm = [0.3, 1.05, 1.8]
step_v = 4.0
output_range_v = [0.3, 4.3]
