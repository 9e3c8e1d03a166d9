###############################################################################
# Created by write_sdc
###############################################################################
current_design nelquo_logic
create_clock -name clk312 -period 3.2000 [get_ports {clk312}]
set_clock_uncertainty -setup 0.1000 clk312
set_load -pin_load 0.0100 [get_ports {cal_en}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
