# power at the typical corner from a simulation's switching activity
set results $::env(KOLRA_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(KOLRA_LIB)
set ::clock_tree_built 1
read_sdc $::env(KOLRA_SDC)
read_spef $results/6_final.spef

puts "window $::env(KOLRA_WINDOW)"
read_vcd -scope $::env(KOLRA_SCOPE) $::env(KOLRA_VCD)
report_activity_annotation
report_power -digits 6
