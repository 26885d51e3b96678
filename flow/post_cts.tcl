# Timing repair on the built tree
# Read the SDC again so that port delays count from the tree's mean arrival, then estimate the
# wires again because a set_load read after them is timed without them.
set ::clock_tree_built 1
source $::env(SDM_CTRL_SDC)
estimate_parasitics -placement

# Repair and legalize
repair_timing_helper
detailed_placement
check_placement -verbose
