# ============================================================================
# post_cts.tcl   Timing repair against the built clock tree
# ============================================================================
# The flow has unset SDC_FILE by this step, so the path comes in as
# BLOCK_SDC.

set ::clock_tree_built 1
source $::env(BLOCK_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
