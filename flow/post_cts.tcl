# Timing repair once the tree is built. The port budgets count from the mean clock arrival,
# which exists only now, so the constraints are read again before repair.
set ::clock_tree_built 1
source $::env(CAL_CTRL_SDC)

repair_timing_helper
source $::env(CAL_CTRL_PADDING)
detailed_placement
check_placement -verbose
