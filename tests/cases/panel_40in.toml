# 40-inch FHD (1920 x 1080) panel, two driver chips, 1:3 demultiplexing, 120 Hz. Line values, row
# time and the routing range come from Table I of "An Active-Matrix OLED Driver CMOS IC With
# Compensation of Non-Uniform Routing-Line Resistances in Ultra-Thin Panel Bezel"; the routing list
# fills 0.2 to 1.8 kOhm in 0.2 kOhm steps, and the rows are the panel's 1080.
name = "panel_40in"
row_time_us = 2.6
rp_kohm = 3.0
cp_pf = 300.0
rows = 1080
routing_kohm = [0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8]
step_v = 4.0
output_range_v = [0.3, 4.3]
