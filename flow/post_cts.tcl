# repair against the constraints as they read once the tree is built
set ::clock_tree_built 1
read_sdc $::env(CAL_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
