# Sign-off timing of the routed cal_ctrl at one Liberty corner

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design cal_ctrl
read_spef $::env(STA_SPEF)

set ::clock_tree_built 1
source $::env(STA_SDC)

# sign-off derate, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The netlist must be constrained as a whole, or the slack below hides a path. Note that
# check_setup returns 1 when it finds nothing.
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
    error "check_setup found unconstrained or unclocked paths"
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "no timed path: worst slack reads $value"
    }
}
puts [format "corner_setup_slack_ns = %.4f" $setup]
puts [format "corner_hold_slack_ns = %.4f" $hold]
