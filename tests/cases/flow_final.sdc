###############################################################################
# Created by write_sdc
###############################################################################
current_design arkpeak_logic
create_clock -name clk2g -period 500.0000 [get_ports {clk2g_i}]
set_clock_uncertainty -setup 10.0000 clk2g
set_clock_uncertainty -hold 5.0000 clk2g
create_clock -name cfg_clk -period 10000.0000 [get_ports {cfg_clk_i}]
set_propagated_clock [get_clocks {cfg_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
