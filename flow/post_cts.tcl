# repair after the tree, with the clocks propagated at both corners
set ::clock_tree_built 1
source $::env(HUBLUME_SDC)
repair_timing_helper
detailed_placement
