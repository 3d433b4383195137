current_design burst_ctrl

set period 66.67
create_clock -name clk -period $period [get_ports clk]

# the phase count ripples. phase[1] toggles at each fall of phase[0] and phase[2] at each
# fall of phase[1], so the paths they launch are timed from clocks divided from clk
proc phase_bit {index} {
    return [get_pins -of_objects [get_nets "phase\[$index\]"] -filter "direction == output"]
}
create_generated_clock -name phase_half -source [get_ports clk] -divide_by 2 [phase_bit 0]
create_generated_clock -name phase_quarter -source [phase_bit 0] -edges {2 4 6} [phase_bit 1]
create_generated_clock -name phase_eighth -source [phase_bit 1] -edges {2 4 6} [phase_bit 2]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [get_ports {gate_en sample}]
set_load 0.010 [get_ports {ldo_en ready}]

# the comparator's latch changes req within 5 ns of the falling edge
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports req]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports req]

# the clock gates of the stage and the comparator latch gate_en and sample while clk is low
# and close at the rising edge. the budget holds their setup and 0.2 ns of skew between their
# clock pins and this block's clk port
set_output_delay -clock clk -max 1.0 [get_ports {gate_en sample}]
set_output_delay -clock clk -min -0.2 [get_ports {gate_en sample}]
set_output_delay -clock clk -max 5.0 [get_ports {ldo_en ready}]
set_output_delay -clock clk -min 0.0 [get_ports {ldo_en ready}]

# en is asynchronous and clears the synchroniser directly, so it is bounded in delay and
# has no hold check. the synchroniser's two stages take up a late release
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
