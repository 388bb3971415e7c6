set out build/layout
file mkdir $out
drc off
load intsw -force
box values 0 0 0 0

# dimensions in um, painted on the 5 nm grid
proc grid {v} { return "[format %.3f [expr {round($v * 200) / 200.0}]]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc around {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# device cells, one per size, placed by their centre; inv2 is drawn as two halves in parallel
set devices {
    nplate sky130_fd_pr__nfet_01v8     1   0.15
    pplate sky130_fd_pr__pfet_01v8     3   0.15
    nmid   sky130_fd_pr__nfet_01v8_lvt 2   0.15
    pmid   sky130_fd_pr__pfet_01v8_lvt 4   0.35
    nrt3   sky130_fd_pr__nfet_01v8_lvt 1   0.15
    prt3   sky130_fd_pr__pfet_01v8_lvt 2   0.35
    ninv1  sky130_fd_pr__nfet_01v8     0.5 0.15
    pinv1  sky130_fd_pr__pfet_01v8     1   0.15
    ninv2  sky130_fd_pr__nfet_01v8     0.5 0.15
    pinv2  sky130_fd_pr__pfet_01v8_hvt 1   0.15
}
foreach {key model w l} $devices {
    set before [cellname list children intsw]
    magic::gencell sky130::$model gen_$key w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 \
        viasrc 100 viadrn 100 viagate 0
    foreach child [cellname list children intsw] {
        if {[lsearch $before $child] < 0} { set cell($key) $child }
    }
    select cell gen_$key
    delete
    set width($key) $w
    set length($key) $l
}
select clear

set count 0
proc place {key x y {orient ""}} {
    global cell count
    getcell $cell($key) {*}$orient child 0 0 parent [grid $x] [grid $y]
    incr count
}

# gate contact: poly pad, licon, li, mcon, m1 pad and via1 up to the gate line
proc gate_pad {x y} {
    around poly $x $y 0.175 0.135
    around pc $x $y 0.085 0.085
    around locali $x $y 0.165 0.085
    around viali $x $y 0.085 0.085
    around metal1 $x $y 0.16 0.145
    around via1 $x $y 0.13 0.13
}

proc via12 {x y} {
    around metal1 $x $y 0.15 0.18
    around via1 $x $y 0.13 0.13
    around metal2 $x $y 0.15 0.18
}

proc via23 {x y} {
    around metal2 $x $y 0.15 0.19
    around via2 $x $y 0.14 0.14
    around metal3 $x $y 0.19 0.17
}

# vertical layout of a strip, from its base: VSS rail, n gate line, n row, gap, p row, p gate
# line, VDDA rail
proc strip_rows {base wn wp} {
    set ng [expr {$base + 1.0}]
    set nb [expr {$ng + 0.4}]
    set pb [expr {$nb + $wn + 1.4}]
    set pt [expr {$pb + $wp}]
    set pg [expr {$pt + 0.4}]
    return [dict create base $base ng $ng nb $nb nt [expr {$nb + $wn}] pb $pb pt $pt pg $pg \
        gm [expr {$nb + $wn + 0.7}] track0 [expr {$ng + 0.75}] top [expr {$pg + 1.12}]]
}

# mirror halves: the positive side on the left, the negative side mirrored on the right
array set mirror {
    tap_a tap_b la_ap la_an la_bp la_bn ra_ap ra_an ra_bp ra_bn inn inp outp outn rmp rmn vcm vcm
}
set spine_order {VSS VDDA vcm ra_b ra_a la_b la_a tap rm out in}
array set spine_group {
    VSS VSS VDDA VDDA vcm vcm ra_bp ra_b ra_bn ra_b ra_ap ra_a ra_an ra_a la_bp la_b la_bn la_b
    la_ap la_a la_an la_a tap_a tap tap_b tap rmp rm rmn rm outp out outn out inn in inp in
}
array set side {
    tap_a -1 la_ap -1 la_bp -1 ra_ap -1 ra_bp -1 inn -1 outp -1 rmp -1
    tap_b 1 la_an 1 la_bn 1 ra_an 1 ra_bn 1 inp 1 outn 1 rmn 1
}
set spine_x0 10.2
set spine_pitch 0.8

proc spine_x {net dir} {
    global spine_order spine_group spine_x0 spine_pitch
    set k [lsearch $spine_order $spine_group($net)]
    return [expr {$dir * ($spine_x0 + $spine_pitch * $k)}]
}

# taps and rails along a strip
proc rails {rows} {
    global spine_x0 spine_pitch
    set base [dict get $rows base]
    set pg [dict get $rows pg]
    set device_x 9.4

    rect metal1 [expr {-$spine_x0 - 0.2}] $base [expr {$spine_x0 + 0.2}] [expr {$base + 0.5}]
    rect psubdiff -$device_x [expr {$base + 0.08}] $device_x [expr {$base + 0.42}]
    rect psc [expr {-$device_x + 0.13}] [expr {$base + 0.165}] [expr {$device_x - 0.13}] [expr {$base + 0.335}]
    rect locali [expr {-$device_x + 0.05}] [expr {$base + 0.165}] [expr {$device_x - 0.05}] [expr {$base + 0.335}]
    rect viali [expr {-$device_x + 0.13}] [expr {$base + 0.165}] [expr {$device_x - 0.13}] [expr {$base + 0.335}]

    set vdd_x [expr {$spine_x0 + $spine_pitch + 0.2}]
    set y0 [expr {$pg + 0.5}]
    rect metal1 -$vdd_x $y0 $vdd_x [expr {$y0 + 0.5}]
    rect nsubdiff -$device_x [expr {$y0 + 0.08}] $device_x [expr {$y0 + 0.42}]
    rect nsc [expr {-$device_x + 0.13}] [expr {$y0 + 0.165}] [expr {$device_x - 0.13}] [expr {$y0 + 0.335}]
    rect locali [expr {-$device_x + 0.05}] [expr {$y0 + 0.165}] [expr {$device_x - 0.05}] [expr {$y0 + 0.335}]
    rect viali [expr {-$device_x + 0.13}] [expr {$y0 + 0.165}] [expr {$device_x - 0.13}] [expr {$y0 + 0.335}]
    rect nwell [expr {-$device_x - 0.2}] [expr {[dict get $rows pb] - 0.35}] [expr {$device_x + 0.2}] [expr {$y0 + 0.62}]

    foreach dir {-1 1} {
        via12 [spine_x VSS $dir] [expr {$base + 0.25}]
        via12 [spine_x VDDA $dir] [expr {$y0 + 0.25}]
        lappend ::spine_ends(VSS) [expr {$base + 0.25}]
        lappend ::spine_ends(VDDA) [expr {$y0 + 0.25}]
    }
}

# transmission gate: p device over n device, terminals joined by m1 bars across the gap
# and taken up to the tracks on m2; returns the terminals as {x net} pairs
proc switch_column {rows x size left right} {
    set nkey n$size
    set pkey p$size
    global width length
    set nc [expr {[dict get $rows nb] + $width($nkey) / 2.0}]
    set pc [expr {[dict get $rows pt] - $width($pkey) / 2.0}]
    place $nkey $x $nc
    place $pkey $x $pc

    set nt [expr {[dict get $rows nb] + $width($nkey)}]
    set pb [expr {[dict get $rows pt] - $width($pkey)}]
    rect metal1 [expr {$x - 0.435}] [expr {$nt - 0.1}] [expr {$x - 0.105}] [expr {$pb + 0.1}]
    rect metal1 [expr {$x + 0.105}] [expr {$nt - 0.1}] [expr {$x + 0.435}] [expr {$pb + 0.1}]

    set ng [dict get $rows ng]
    set pg [dict get $rows pg]
    set hn [expr {$length($nkey) / 2.0}]
    set hp [expr {$length($pkey) / 2.0}]
    rect poly [expr {$x - $hn}] $ng [expr {$x + $hn}] [dict get $rows nb]
    rect poly [expr {$x - $hp}] [dict get $rows pt] [expr {$x + $hp}] $pg
    gate_pad $x $ng
    gate_pad $x $pg

    return [list [expr {$x - 0.27}] $left [expr {$x + 0.27}] $right]
}

# inverter: p over n with one poly gate and its input contact in the gap; dir 1 has the drain
# bar left of the gate and the contact right, dir -1 is its mirror image
proc inverter {rows x n p dir yin} {
    global width
    set nb [dict get $rows nb]
    set pt [dict get $rows pt]
    set nt [expr {$nb + $width($n)}]
    set pb [expr {$pt - $width($p)}]
    set orient [expr {$dir > 0 ? "" : "h"}]
    place $n $x [expr {$nb + $width($n) / 2.0}] $orient
    place $p $x [expr {$pt - $width($p) / 2.0}] $orient

    rect poly [expr {$x - 0.075}] $nt [expr {$x + 0.075}] $pb
    rect poly [expr {$x - 0.075 * $dir}] [expr {$yin - 0.135}] [expr {$x + 0.815 * $dir}] [expr {$yin + 0.135}]
    set cx [expr {$x + 0.65 * $dir}]
    around pc $cx $yin 0.085 0.085
    around locali $cx $yin 0.165 0.085
    around viali $cx $yin 0.085 0.085
    around metal1 $cx $yin 0.16 0.145

    # drain bar, sources to the rails
    rect metal1 [expr {$x - 0.435 * $dir}] [expr {$nt - 0.1}] [expr {$x - 0.105 * $dir}] [expr {$pb + 0.1}]
    set base [dict get $rows base]
    set pg [dict get $rows pg]
    rect metal1 [expr {$x + 0.105 * $dir}] [expr {$base + 0.4}] [expr {$x + 0.335 * $dir}] [expr {$nb + 0.1}]
    rect metal1 [expr {$x + 0.105 * $dir}] [expr {$pt - 0.1}] [expr {$x + 0.335 * $dir}] [expr {$pg + 0.6}]
}

# phase driver on the axis: inv1 (svt) in the middle drives the p gates on the top line, and
# inv2 (hvt pull-up), drawn as two mirrored halves, drives the n gates on the bottom line, so
# that both phase nets lie symmetric about the axis
proc driver {rows phase} {
    set nt [expr {[dict get $rows nb] + 0.5}]
    set pb [expr {[dict get $rows pt] - 1.0}]
    set yjog [expr {$nt + 0.6}]
    set yin [expr {$pb - 0.6}]
    set yout [expr {($yjog + $yin) / 2.0}]
    inverter $rows 0 ninv1 pinv1 1 $yin
    inverter $rows -1.8 ninv2 pinv2 1 $yjog
    inverter $rows 1.8 ninv2 pinv2 -1 $yjog

    rect metal1 -1.31 [expr {$yjog - 0.145}] 1.31 [expr {$yjog + 0.145}]

    via12 0.65 $yin
    around metal2 0.65 $yin 0.2 0.2
    box values [grid 0.5] [grid [expr {$yin - 0.15}]] [grid 0.8] [grid [expr {$yin + 0.15}]]
    label $phase c metal2

    via12 -0.27 $yout
    rect metal2 -0.42 $yout -0.12 [dict get $rows pg]
    foreach x {-2.07 2.07} {
        via12 $x $yout
        rect metal2 [expr {$x - 0.15}] [dict get $rows ng] [expr {$x + 0.15}] $yout
    }
    return {-2.07 2.07}
}

proc gate_line {y x1 x2} {
    rect metal2 [expr {$x1 - 0.2}] [expr {$y - 0.13}] [expr {$x2 + 0.2}] [expr {$y + 0.13}]
}

# m3 tracks: each row holds nets whose spans do not meet; a net runs from its spine(s) to
# its terminals
proc tracks {rows trackrows terminals} {
    global side spine_ends
    set y0 [dict get $rows track0]
    set gm [dict get $rows gm]
    set i 0
    foreach row $trackrows {
        set y [expr {$y0 + 0.7 * $i}]
        incr i
        foreach net $row {
            if {$net eq "-"} continue
            set xs {}
            foreach {x n} $terminals {
                if {$n ne $net} continue
                lappend xs $x
                via12 $x $gm
                rect metal2 [expr {$x - 0.15}] [expr {min($y, $gm) - 0.15}] \
                    [expr {$x + 0.15}] [expr {max($y, $gm) + 0.15}]
                via23 $x $y
            }
            if {[info exists side($net)]} {
                set dirs $side($net)
            } else {
                set dirs {-1 1}
            }
            foreach dir $dirs {
                set sx [spine_x $net $dir]
                lappend xs $sx
                via23 $sx $y
                lappend spine_ends($net) $y
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            rect metal3 [expr {$x1 - 0.19}] [expr {$y - 0.17}] [expr {$x2 + 0.19}] [expr {$y + 0.17}]
        }
    }
}

# one strip: switch pairs on both halves, mirrored, and the phase driver at the axis
proc strip {base wn wp phase columns trackrows {extra {}}} {
    global mirror
    set rows [strip_rows $base $wn $wp]
    rails $rows
    set terminals {}
    set xs {}
    foreach col $columns {
        lassign $col x outer inner colsize
        lappend terminals {*}[switch_column $rows -$x $colsize $outer $inner]
        lappend terminals {*}[switch_column $rows $x $colsize $mirror($inner) $mirror($outer)]
        lappend xs -$x $x
    }
    foreach col $extra {
        lassign $col x left right colsize
        lappend terminals {*}[switch_column $rows $x $colsize $left $right]
        lappend xs $x
    }
    if {$phase ne ""} {
        lappend xs {*}[driver $rows $phase]
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    gate_line [dict get $rows ng] $x1 $x2
    gate_line [dict get $rows pg] $x1 $x2
    tracks $rows $trackrows $terminals
    return $rows
}

# strips from the bottom: reset, reset middle nodes, transfer, right-plate sampling, left-plate
# sampling; Cs_a and Cs_b strips are alike
set y 0
set rt [strip $y 2 4 rt {
    {6.0 inn rmp mid}
    {3.6 rmp outp mid}
} {{outp outn} {rmp rmn} - - {inn inp}}]

# The middle-node switches take the reset phases the other way round, so they sit in a strip
# of their own whose gate lines are swapped: rt_b reaches its bottom line on m2 and rt_t its top
# line on m4, both along the axis, where no summing-node track runs.
set y [expr {[dict get $rt top] + 0.45}]
set rt3 [strip $y 1 2 "" {
    {6.0 rmp vcm rt3}
} {{rmp rmn} - vcm}]
rect metal2 -0.15 [expr {[dict get $rt pg] - 0.13}] 0.15 [expr {[dict get $rt3 ng] + 0.13}]
foreach y [list [dict get $rt ng] [dict get $rt3 pg]] {
    via23 0 $y
    around metal3 0 $y 0.25 0.25
    around via3 0 $y 0.16 0.16
    around metal4 0 $y 0.2 0.2
}
rect metal4 -0.2 [dict get $rt ng] 0.2 [dict get $rt3 pg]

# The two shorting switches cannot both sit on the axis. With the a pair's on the left and the
# b pair's on the right, the strip is its own mirror image once p, n and a, b are exchanged, so
# their injection errors on the two pairs are opposite and cancel in the sum at the summing nodes.
set y [expr {[dict get $rt3 top] + 0.45}]
set phi2 [strip $y 2 4 phi2 {
    {8.4 ra_ap inn mid}
    {6.0 ra_bp inn mid}
} {{ra_ap ra_an} {ra_bp ra_bn} {la_ap la_bn} la_bp la_an {inn inp}} {
    {-3.6 la_ap la_an plate}
    {3.6 la_bp la_bn plate}
}]

set y [expr {[dict get $phi2 top] + 0.45}]
set phi1e [strip $y 2 4 phi1e {{3.6 vcm ra_ap mid}} {vcm - {ra_ap ra_an}}]
set y [expr {[dict get $phi1e top] + 0.45}]
set phi1de [strip $y 2 4 phi1de {{3.6 vcm ra_bp mid}} {vcm - {ra_bp ra_bn}}]
set y [expr {[dict get $phi1de top] + 0.45}]
set phi1 [strip $y 1 3 phi1 {{3.6 tap_a la_ap plate}} {{tap_a tap_b} - {la_ap la_an}}]
set y [expr {[dict get $phi1 top] + 0.45}]
set phi1d [strip $y 1 3 phi1d {{3.6 tap_a la_bp plate}} {{tap_a tap_b} - {la_bp la_bn}}]

# spines on m2 down to the bottom edge, where the ports are labelled
set ports {VDDA VSS tap_a tap_b vcm inp inn outp outn la_ap la_an la_bp la_bn ra_ap ra_an ra_bp ra_bn}
foreach net [array names spine_ends] {
    set top [expr {[tcl::mathfunc::max {*}$spine_ends($net)] + 0.25}]
    if {[info exists side($net)]} { set dirs $side($net) } else { set dirs {-1 1} }
    foreach dir $dirs {
        set sx [spine_x $net $dir]
        rect metal2 [expr {$sx - 0.15}] -1.0 [expr {$sx + 0.15}] $top
        if {[lsearch $ports $net] >= 0} {
            box values [grid [expr {$sx - 0.15}]] [grid -1.0] [grid [expr {$sx + 0.15}]] [grid -0.6]
            label $net c metal2
        }
    }
}

puts "devices placed: $count"
select top cell
drc on
drc check
drc catchup
puts "magic drc errors: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "drc: [llength $boxes] $why [lrange $boxes 0 3]" }
gds write $out/intsw.gds
quit -noprompt
