# ------------------------------------------------------------------
# cts.tcl   Timing repair after the clock tree
# ------------------------------------------------------------------

# The port budgets count from the built tree, so the constraints are
# read again before the repair.
set ::clock_tree_built 1
source $::env(COEDA_SDC)
set_propagated_clock [all_clocks]

repair_timing_helper
detailed_placement
check_placement -verbose
