# Routed timing at one library corner, both clock waveforms

set ::clock_tree_built 1
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
if {[llength [all_clocks]] != 2} {
  error "expected both clock waveforms, found [llength [all_clocks]] clocks"
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
report_parasitic_annotation -report_unannotated

# worst slacks
# A check with no path gives an infinite slack, which must stop the run.
foreach {name min_max} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::worst_slack_cmd $min_max]
  if {abs($slack) > 1e-3} {
    error "no constrained $min_max path"
  }
  puts [format "%s = %.4f" $name [sta::time_sta_ui $slack]]
}

# electrical violators, the pins that report_check_types lists above
puts "slew_violators = [sta::max_slew_violation_count]"
puts "capacitance_violators = [sta::max_capacitance_violation_count]"
puts "fanout_violators = [sta::max_fanout_violation_count]"
