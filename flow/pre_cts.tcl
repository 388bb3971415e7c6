# the pulser's own clock net is left to its buffer
set pulser_net [lindex [get_nets -of_objects [get_pins generator.clock_buffer/A]] 0]
set_cts_config -skip_nets [get_full_name $pulser_net]
