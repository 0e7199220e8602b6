# the stock repair after the tree would see the ideal port budgets, so it is skipped and run here once
# the constraints have followed the tree
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
