# Timing repair after the clock tree

# Read the constraints again with the tree built, so that the clocks are propagated
set ::clock_tree_built 1
source $::env(OSC_CTRL_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
