# halrail_ctrl timing repair after the clock tree

# Read the constraints again with the tree built, since the flow has
# dropped SDC_FILE by this step and its own repair runs with an ideal clock.
set ::clock_tree_built 1
source $::env(HALRAIL_SDC)

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
