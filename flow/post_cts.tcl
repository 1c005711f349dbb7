# Timing repair after the clock tree

# Read the constraints again so that the port budgets count from the built tree. The flow has
# unset SDC_FILE by now, so the path comes in LANE_SDC.
set ::clock_tree_built 1
source $::env(LANE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
