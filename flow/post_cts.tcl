# ----------------------------------------------------------------------
# post_cts.tcl   Timing repair against the built clock tree
# ----------------------------------------------------------------------
# The SDC is read again so that the port budgets count from the tree's
# mean arrival, and only then is timing repaired.
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
