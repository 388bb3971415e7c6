# Sign-off timing of the routed logic at one corner: LOGIC_CORNER names it, LOGIC_LIB is its
# Liberty, LOGIC_RESULTS holds 6_final.odb and 6_final.spef, LOGIC_REPORT receives the slacks.
# One corner a session, because the pair clocks' latency would otherwise mix the corners.
read_liberty $::env(LOGIC_LIB)
read_db $::env(LOGIC_RESULTS)/6_final.odb
read_spef $::env(LOGIC_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)

set report [open $::env(LOGIC_REPORT) w]
puts $report "corner $::env(LOGIC_CORNER)"

proc slack_text {path_ends} {
    if {[llength $path_ends] == 0} {
        return none
    }
    return [sta::format_time [[lindex $path_ends 0] slack] 4]
}

# worst slack of every check, and of each clock, so that a clock missing from the SDC shows
foreach code {0 15} {
    foreach bit {0 1 2 3} {
        set_case_analysis [expr {($code >> $bit) & 1}] [get_ports "code\[$bit\]"]
    }
    foreach min_max {max min} {
        set worst [find_timing_paths -path_delay $min_max -group_path_count 1 -sort_by_slack]
        puts $report "code $code $min_max all [slack_text $worst]"
        foreach clock {clk pair_rise pair_fall} {
            set worst [find_timing_paths -path_delay $min_max -to [get_clocks $clock] \
                -group_path_count 1 -sort_by_slack]
            puts $report "code $code $min_max $clock [slack_text $worst]"
        }
        report_checks -path_delay $min_max -group_path_count 3 -format full_clock_expanded
    }
}

# phasegen's cells as placed, for the check against its netlist
if {[info exists ::env(LOGIC_CELLS)]} {
    set cells [open $::env(LOGIC_CELLS) w]
    foreach cell [get_cells generator.*] {
        set master [get_property $cell ref_name]
        foreach pin [get_pins -of_objects $cell] {
            set net [get_nets -quiet -of_objects $pin]
            set ports [expr {$net eq "" ? "" : [get_ports -quiet -of_objects $net]}]
            set net_name [expr {$net eq "" ? "-" : [get_full_name $net]}]
            set port_names [lmap port $ports {get_full_name $port}]
            puts $cells [join [list [get_full_name $cell] $master [get_property $pin lib_pin_name] \
                $net_name [expr {[llength $port_names] ? [join $port_names ,] : "-"}]] " "]
        }
    }
    close $cells
}

puts $report end
close $report
