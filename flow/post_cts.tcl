# the tree is built, so the constraints are read again with propagated clocks before repair
set ::clock_tree_built 1
source $::env(KOLRA_SDC)
repair_timing_helper
detailed_placement
