# clk is 20 MHz with a 25 ns high time
create_clock -name clk -period 50 -waveform {0 25} [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# The inputs are timed as if the host launched them from clk's rising edge, within 10 ns. code
# changes only while the delay line is empty and is held by case analysis in flow/timing.tcl.
# The phases carry no output delay, because their edges are judged in transistor simulation.
set inputs [get_ports {rst_n sleep start cycles[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_input_delay -clock clk -max 10 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 10 [get_ports {ready en}]
set_output_delay -clock clk -min 0 [get_ports {ready en}]
set_load 0.02 [all_outputs]

# The pair clocks exist only once the tree is built, because the tree builder stops on two
# generated clocks on one pin (CTS-0114).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]

    # pair clocks
    # phasegen's pulser passes the rising edges through rise_flop and the falling edges through
    # fall_flop into one delay line, so dclk carries a copy of each edge, delayed
    set pair_pin [get_pins generator.dclk_buffer/X]
    create_generated_clock -name pair_rise -source [get_ports clk] -master_clock clk -edges {1 2 3} $pair_pin
    create_generated_clock -name pair_fall -source [get_ports clk] -master_clock clk -edges {2 3 4} -add $pair_pin
    set_propagated_clock [get_clocks {pair_rise pair_fall}]

    # arm, the pair flops' reset, is released half a period before the first pulse of a pair and
    # never on an edge that the pulser passes (tests/logic/tb_logic.sv checks this), so its
    # removal check counts from the pulse of its own edge kind one period earlier
    set_multicycle_path -hold 1 -rise_from [get_clocks clk] -to [get_clocks pair_rise]
    set_multicycle_path -hold 1 -fall_from [get_clocks clk] -to [get_clocks pair_fall]
}
