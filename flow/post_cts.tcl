# Timing repair after the clock tree

# read the constraints again, with the clock propagated through the tree
set ::clock_tree_built 1
source $::env(SAR_SDC_FILE)

# repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
