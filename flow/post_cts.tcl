# -----------------------------------------------------------------------------
# post_cts.tcl   Timing repair once the clock tree is built
# -----------------------------------------------------------------------------
# The SDC is read again so that its port budgets follow the built tree.
set ::clock_tree_built 1
source $::env(PLL_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
