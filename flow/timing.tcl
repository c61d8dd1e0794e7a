set results $::env(FLOW_RESULTS)

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
    read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
    read_liberty -corner fast $lib
}
read_db $results/6_final.odb
read_sdc $::env(PALMAC_ROOT)/flow/constraint.sdc
set_propagated_clock [get_clocks clk]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

report_checks -path_delay min_max -corner slow -format full_clock_expanded
report_checks -path_delay min_max -corner fast -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators

# worst slacks for tools/flow_figures.tcl; recovery and removal count as
# setup and hold
set report [open $::env(FLOW_SLACKS) w]
foreach corner {slow fast} {
    puts $report [format "slack %s setup %.3f" $corner [sta::worst_slack -corner $corner -max]]
    puts $report [format "slack %s hold %.3f" $corner [sta::worst_slack -corner $corner -min]]
}
close $report
