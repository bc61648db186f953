# Both waveforms from here on, then the repair that the flow skipped

set ::clock_tree_built 1
read_sdc $::env(COOP_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
