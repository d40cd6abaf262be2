# timing repair after the tree, with the constraints read again on the built tree
set ::clock_tree_built 1
source $::env(EC_SDC)
repair_timing_helper
detailed_placement
