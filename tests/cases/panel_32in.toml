# 32-inch HD (1366 x 768) panel, one driver chip, 1:3 demultiplexing, 120 Hz. Line values, row time
# and the routing range come from Table I of "An Active-Matrix OLED Driver CMOS IC With Compensation
# of Non-Uniform Routing-Line Resistances in Ultra-Thin Panel Bezel"; the routing list fills
# 0.3 to 1.8 kOhm in 0.25 kOhm steps, and the rows are the panel's 768.
name = "panel_32in"
row_time_us = 3.6
rp_kohm = 3.0
cp_pf = 220.0
rows = 768
routing_kohm = [0.3, 0.55, 0.8, 1.05, 1.3, 1.55, 1.8]
step_v = 4.0
output_range_v = [0.3, 4.3]
