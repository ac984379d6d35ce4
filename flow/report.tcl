# Figures of the routed logic at the slow and fast corners
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Timing, worst of both corners
foreach corner {slow fast} {
    puts "corner $corner setup [format %.3f [worst_slack -max -corner $corner]] hold [format %.3f [worst_slack -min -corner $corner]]"
}
report_checks -path_delay min -corner fast
report_checks -path_delay max -corner slow
set setup [worst_slack -max]
set hold [worst_slack -min]

# Electrical rules
# The fanout count crashes OpenROAD unless a check report has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]

# Routing DRC, one line per violation in the report
set drc 0
set report [open $reports/5_route_drc.rpt]
foreach line [split [read $report] "\n"] {
    if {[string match "violation type:*" [string trim $line]]} { incr drc }
}
close $report

# Antennas on the final routing
set antenna [check_antennas]

puts "route_drc = $drc"
puts "antenna = $antenna"
puts "electrical = $electrical"
puts "violations = [expr {$drc + $antenna + $electrical}]"
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
