# ------------------------------------------------------------------------------
# post_cts.tcl   port budgets on the built tree, then repair
# ------------------------------------------------------------------------------
# The port delays count from the mean register clock arrival once the tree is
# built, so the constraints are read again before setup and hold repair.

set ::clock_tree_built 1
source $::env(SAR_CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
