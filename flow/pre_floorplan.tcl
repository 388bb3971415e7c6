# en also clears the control's flops. The resizer stops (RSZ-3006) where it would split a net
# between a dont_touch pin and other loads, so phasegen's en pin gets a buffer of its own.
set pulse_enable [get_pins generator.pulse_end/B]
insert_buffer -buffer_cell sky130_fd_sc_hd__buf_2 -load_pins $pulse_enable -buffer_name pulse_enable_buffer

# The pulser's rising and falling edges must leave one net, or the tree's skew between two leaves
# adds to the pair's spacing, so the tree ends at a buffer of the pulser's own.
set pulser_clock [get_pins {generator.clock_buffer/A generator.clock_invert/A}]
insert_buffer -buffer_cell sky130_fd_sc_hd__buf_4 -net [get_nets clk] -load_pins $pulser_clock \
    -buffer_name pulser_clock_buffer
set pulser_net [lindex [get_nets -of_objects $pulser_clock] 0]
set_dont_touch $pulser_net
puts "pulser clock net: [get_full_name $pulser_net]"

# phasegen's cells and the nets that they drive
set phasegen_cells [get_cells generator.*]
puts "phasegen cells kept: [llength $phasegen_cells]"
foreach cell $phasegen_cells {
    set_dont_touch $cell
    foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
        set_dont_touch [get_nets -of_objects $pin]
    }
}
