# port delays move to the built tree's mean arrival, so read the SDC again
# before repairing; SDC_FILE is no longer set in this step
set ::clock_tree_built 1
read_sdc $::env(LANE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
