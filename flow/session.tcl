# the routed block with one library and the flow's extraction
set results $::env(KOLRA_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(KOLRA_LIB)
set ::clock_tree_built 1
read_sdc $::env(KOLRA_SDC)
read_spef $results/6_final.spef
