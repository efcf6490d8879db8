current_design cal_fsm_iq

# CLOCK
# Every register takes the falling edge of clk_n, so the ports are timed from that edge.
set period 50.0
create_clock -name clk -period 50.0 [get_ports clk_n]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# PORTS
set inputs [get_ports {pd rst_n comp_i comp_q}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports {clk_n pd}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n comp_i comp_q}]
set_load 0.005 [all_outputs]

set_input_delay -clock clk -clock_fall -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -clock_fall -min 1.0 $inputs
set_output_delay -clock clk -clock_fall -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]

# LIMITS
set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
