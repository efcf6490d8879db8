current_design cal_fsm
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 50.0000 [get_ports {clk_n}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {comp}]
set_input_delay 10.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {comp}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
