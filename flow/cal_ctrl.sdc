# cal_ctrl constraints, for the flow and for the sign-off timing in flow/sta.tcl

source /opt/signoff/sdc.tcl

set clock_period 250.0
set asynchronous_inputs [get_ports {por_n en bias_ok raw_a raw_b}]

# clock
create_clock -name clk -period $clock_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports
# Inputs come from the rail-to-core level shifters and outputs drive a buf_2 ahead of the
# core-to-rail shifters, so a buf_2 stands in for both sides.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 [all_inputs -no_clocks]
set_input_delay {*}$outside -min 0.5 [all_inputs -no_clocks]
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# asynchronous inputs
# raw_a and raw_b are read by one flip-flop on each clock edge, which settles for half a clock
# or a whole one before the search's vote takes it, and por_n, en and bias_ok clear registers
# at once and are released by the clock (bias_ok also releases en_b and the trim codes,
# which hold their value at that edge). Bound each path to a tenth of the period and drop
# the hold and removal checks, which mean nothing for a signal with no clock.
set_max_delay [expr {$clock_period / 10}] -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
