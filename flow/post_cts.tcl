# port delays count from the built tree's mean arrival
set ::clock_tree_built 1
source $::env(OFFSET_CAL_SDC)
repair_timing_helper
detailed_placement
