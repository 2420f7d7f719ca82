# Repair after the clock tree

# Read the SDC again with the tree built, then repair and legalise
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
repair_timing_helper
detailed_placement
