# ==============================================================================
# final_timing.tcl  Slack and route checks of the routed controller
# ==============================================================================

# Design at both corners
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
source $::env(CAL_SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Slack
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
foreach corner {slow fast} {
    foreach side {max min} {
        puts [format "slack %s %s %.4f" $corner $side [sta::worst_slack -corner $corner -$side]]
    }
}

# Antennas
puts [format "antenna_nets %d" [check_antennas]]
