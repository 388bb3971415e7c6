proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# one unit cell from the kit's generator
load intcap
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 proto w 13 l 13 nx 1 ny 1
set unit [lindex [cellname list children intcap] 0]
select cell proto
delete

# capacitor centres and stub offsets, in um
set pitch_x 17.0
set row_y {top 53.0 0 38.0 1 0.0 bottom -15.0}
set stub_x 3.0
set strip_x 7.9
set strip_w 0.48
set stub_w 0.5

# capacitor of each active column; row 0 holds side p on the left half, row 1 on the right half
set kinds {f b f a f f a f b f}
set nets {
    ap {ra_ap la_ap} bp {ra_bp la_bp} fp {inn outp}
    an {ra_an la_an} bn {ra_bn la_bn} fn {inp outn}
}

# tracks of the channel between the rows, top to bottom, each signal between two VSS shields
set signals {la_ap la_bp ra_ap ra_bp outp inn inp outn ra_bn ra_an la_bn la_an}
set side_p {la_ap la_bp ra_ap ra_bp outp inn}
# the summing nodes keep 1 um to their shields, to cut their capacitance to VSS
set y [expr {[dict get $row_y 0] - 7.85}]
set shields {}
set track_w 0.5
set shield_w 0.3
set space 0.4
set summing_space 1.0
lappend shields [list [expr {$y - 0.5}] $y]
set y [expr {$y - 0.5}]
foreach net $signals {
    if {$net in {inn inp}} {
        set gap $summing_space
    } else {
        set gap $space
    }
    set y [expr {$y - $gap}]
    dict set track $net [list [expr {$y - $track_w}] $y]
    set y [expr {$y - $track_w - $gap}]
    if {$net eq [lindex $signals end]} {
        set width 0.5
    } else {
        set width $shield_w
    }
    lappend shields [list [expr {$y - $width}] $y]
    set y [expr {$y - $width}]
}
set shield_top [lindex $shields 0]
set shield_bottom [lindex $shields end]

proc track_centre {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

# place one unit with its capacitor centred at x y; row 1 and the bottom row are turned 180 degrees
proc place {name x y turned} {
    global unit
    if {$turned} {
        getcell $unit 180 child 0 0 parent [expr {$x - 0.73}]um ${y}um
    } else {
        getcell $unit child 0 0 parent [expr {$x + 0.73}]um ${y}um
    }
    identify $name
}

# stubs of one unit into a track: the top plate at x -/+ stub_x, the bottom-plate strip at x +/- strip_x
proc stub {x y turned top_span bottom_span} {
    global stub_x strip_x strip_w stub_w
    set hs [expr {$stub_w / 2.0}]
    set hw [expr {$strip_w / 2.0}]
    if {$turned} {
        set xt [expr {$x + $stub_x}]
        set xb [expr {$x - $strip_x}]
        rect m4 [expr {$xt - $hs}] [expr {$y + 6.0}] [expr {$xt + $hs}] [lindex $top_span 1]
        rect m4 [expr {$xb - $hw}] [expr {$y + 6.5}] [expr {$xb + $hw}] [lindex $bottom_span 1]
    } else {
        set xt [expr {$x - $stub_x}]
        set xb [expr {$x + $strip_x}]
        rect m4 [expr {$xt - $hs}] [lindex $top_span 0] [expr {$xt + $hs}] [expr {$y - 6.0}]
        rect m4 [expr {$xb - $hw}] [lindex $bottom_span 0] [expr {$xb + $hw}] [expr {$y - 6.5}]
    }
    via3 $xt [track_centre $top_span]
    via3 $xb [track_centre $bottom_span]
    return [list $xt $xb]
}

# active units, with the reach of each track
set reach {}
for {set column 0} {$column < 10} {incr column} {
    set x [expr {$column * $pitch_x}]
    set kind [lindex $kinds $column]
    foreach row {0 1} {
        if {($row == 0) == ($column < 5)} {
            set side p
        } else {
            set side n
        }
        lassign [dict get $nets $kind$side] top_net bottom_net
        set turned [expr {$row == 1}]
        set y [dict get $row_y $row]
        place c${kind}${side}_${row}_${column} $x $y $turned
        set edges [stub $x $y $turned [dict get $track $top_net] [dict get $track $bottom_net]]
        foreach net [list $top_net $bottom_net] edge $edges {
            dict lappend reach $net $edge
        }
    }
}

# dummy ring
set x_left [expr {-$pitch_x}]
set x_right [expr {10 * $pitch_x}]
set bar_w 2.0
set y_top [expr {[dict get $row_y top] + 7.0}]
set y_bottom [expr {[dict get $row_y bottom] - 7.0}]
set bar_left [expr {$x_left - 9.16}]
set bar_right [expr {$x_right + 9.16}]
for {set column -1} {$column <= 10} {incr column} {
    set x [expr {$column * $pitch_x}]
    place dummy_top_$column $x [dict get $row_y top] 0
    rect m4 [expr {$x - $stub_x - 0.25}] [expr {[dict get $row_y top] + 6.0}] [expr {$x - $stub_x + 0.25}] $y_top
    rect m4 [expr {$x + $strip_x - 0.24}] [expr {[dict get $row_y top] + 6.5}] [expr {$x + $strip_x + 0.24}] $y_top
    place dummy_bottom_$column $x [dict get $row_y bottom] 1
    rect m4 [expr {$x + $stub_x - 0.25}] $y_bottom [expr {$x + $stub_x + 0.25}] [expr {[dict get $row_y bottom] - 6.0}]
    rect m4 [expr {$x - $strip_x - 0.24}] $y_bottom [expr {$x - $strip_x + 0.24}] [expr {[dict get $row_y bottom] - 6.5}]
}
foreach column {-1 10} {
    set x [expr {$column * $pitch_x}]
    place dummy_0_$column $x [dict get $row_y 0] 0
    stub $x [dict get $row_y 0] 0 $shield_top $shield_top
    place dummy_1_$column $x [dict get $row_y 1] 1
    stub $x [dict get $row_y 1] 1 $shield_bottom $shield_bottom
}

# VSS ring on metal4, joined to the shields under its sides
rect m4 [expr {$bar_left - $bar_w}] $y_top [expr {$bar_right + $bar_w}] [expr {$y_top + $bar_w}]
rect m4 [expr {$bar_left - $bar_w}] [expr {$y_bottom - $bar_w}] [expr {$bar_right + $bar_w}] $y_bottom
rect m4 [expr {$bar_left - $bar_w}] $y_bottom $bar_left $y_top
rect m4 $bar_right $y_bottom [expr {$bar_right + $bar_w}] $y_top
foreach span $shields {
    lassign $span y1 y2
    rect m3 [expr {$bar_left - $bar_w}] $y1 [expr {$bar_right + $bar_w}] $y2
    foreach xc [list [expr {$bar_left - $bar_w / 2.0}] [expr {$bar_right + $bar_w / 2.0}]] {
        if {$y2 - $y1 < 0.5} {
            rect m3 [expr {$xc - 0.3}] [expr {$y1 - 0.1}] [expr {$xc + 0.3}] [expr {$y2 + 0.1}]
        }
        via3 $xc [track_centre $span]
    }
}

# substrate ties under the top and bottom bars, kept 1.34 um off the dummies' capacitors in metal3
foreach {y1 y2} [list [expr {$y_top + 1.0}] [expr {$y_top + 2.0}] [expr {$y_bottom - 2.0}] [expr {$y_bottom - 1.0}]] {
    foreach {metal contact} {psd psc li mcon m1 via1 m2 via2 m3 via3} {
        rect $metal $bar_left $y1 $bar_right $y2
        rect $contact [expr {$bar_left + 0.2}] [expr {$y1 + 0.2}] [expr {$bar_right - 0.2}] [expr {$y2 - 0.2}]
    }
}

# signal tracks out to the edges, side p to the left and side n to the right
set edge_left [expr {$bar_left - $bar_w - 1.5}]
set edge_right [expr {$bar_right + $bar_w + 1.5}]
foreach net $signals {
    lassign [dict get $track $net] y1 y2
    set xs [lsort -real [dict get $reach $net]]
    if {$net in $side_p} {
        rect m3 $edge_left $y1 [expr {[lindex $xs end] + 0.25}] $y2
        box values ${edge_left}um ${y1}um [expr {$edge_left + 0.5}]um ${y2}um
    } else {
        rect m3 [expr {[lindex $xs 0] - 0.25}] $y1 $edge_right $y2
        box values [expr {$edge_right - 0.5}]um ${y1}um ${edge_right}um ${y2}um
    }
    label $net c metal3
}
box values [expr {$bar_left - $bar_w}]um [expr {$y_top + 0.5}]um [expr {$bar_left - $bar_w + 1.0}]um [expr {$y_top + 1.5}]um
label VSS c metal4

# ports in the schematic's order
set index 1
foreach net {VSS la_ap la_an la_bp la_bn ra_ap ra_an ra_bp ra_bn inp inn outp outn} {
    findlabel $net
    port make $index
    incr index
}

select top cell
puts "intcap: [join [lmap value [box values] {expr {$value * 0.005}}]] um"
file mkdir build/layout
gds write build/layout/intcap.gds
quit -noprompt
