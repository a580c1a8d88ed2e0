current_design sequencer

# CLOCK
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# Each output drives one level shifter's 5 um by 0.5 um 5 V pull-down gate and its wire.
set_load 0.02 [all_outputs]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 [get_ports slot]
set_input_delay {*}$outside -min 0.2 [get_ports slot]
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# Reset and blank enter through two-flip-flop synchronisers. Each keeps a bound of one period
# and no hold or removal check.
set_input_delay {*}$outside 0.0 [get_ports {rst_n blank}]
set_max_delay 20 -ignore_clock_latency -from [get_ports {rst_n blank}]
set_false_path -hold -from [get_ports {rst_n blank}]
