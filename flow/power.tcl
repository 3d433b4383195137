# power at the typical corner from a simulation's switching activity
source [file join [file dirname [info script]] session.tcl]

puts "window $::env(KOLRA_WINDOW)"
read_vcd -scope $::env(KOLRA_SCOPE) $::env(KOLRA_VCD)
report_activity_annotation
report_power -digits 6
