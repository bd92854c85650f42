# ==============================================================================
# post_cts.tcl  Timing repair against the built clock tree
# ==============================================================================

# Constraints against the tree
set ::clock_tree_built 1
source $::env(CAL_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Setup and hold repair
repair_timing_helper
detailed_placement
check_placement -verbose
