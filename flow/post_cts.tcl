# ------------------------------------------------------------------------------
# post_cts.tcl  timing repair on the built clock tree
# ------------------------------------------------------------------------------
# The constraints are read again so that every clock is propagated; ORFS has
# unset SDC_FILE by this step.
set ::clock_tree_built 1
source $::env(PLL_LOGIC_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
estimate_parasitics -placement
