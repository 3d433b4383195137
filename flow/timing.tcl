# one corner a session, on the routed block and the flow's extraction
source [file join [file dirname [info script]] session.tcl]

puts "corner $::env(KOLRA_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

proc worst_slack {from side} {
    set worst ""
    foreach path [find_timing_paths -from $from -path_delay $side -group_path_count 1] {
        set slack [get_property $path slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# paths launched by clk, apart from the bound on en, which launches none
foreach side {max min} {
    set worst [worst_slack [all_clocks] $side]
    if {$worst ne ""} {
        puts "clocked slack $side [format %.4f $worst]"
    }
}
report_checks -from [all_clocks] -path_delay max -digits 4

set margin [worst_slack [get_ports en] max]
if {$margin ne ""} {
    puts "en margin [format %.4f $margin]"
}

# after soft start, registers hold and req changes on every other clock on average
set_power_activity -input_ports req -activity 0.5
set_power_activity -input_ports en -activity 0
set_power_activity -pins [get_pins -of_objects [all_registers] -filter "direction == output"] -activity 0
report_power -digits 6
