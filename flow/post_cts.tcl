# ============================================================================
# post_cts.tcl    Timing repair against the built clock tree
# ============================================================================

# Port delays move to the registers' mean clock arrival once the tree exists,
# so the constraints are read again before repair.
set ::clock_tree_built 1
source $::env(CUPLIN_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
