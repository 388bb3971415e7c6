cellname create ota
load ota
units internal
snap internal

proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# wires run a half width past both ends so that corners and vias are covered
proc hwire {layer y x1 x2 {w 0.5}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.5}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

# via1 with m1 around it, taller (v) or wider (h) than the cut so that one direction has the enclosure
proc v1 {x y {pad v}} {
    if {$pad eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } elseif {$pad eq "h"} {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc v2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc v3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# m2 track end up to m4, via2 and via3 side by side on a short m3 bar
proc v24 {x y dx} {
    v2 $x $y
    hwire m3 $y $x [expr {$x + $dx}] 0.38
    v3 [expr {$x + $dx}] $y
}

proc devcell {device args} {
    global cells
    set key [list $device {*}$args]
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    return $cells($key)
}

proc place {name device x y args} {
    global ringx ringy
    set cell [devcell $device {*}$args]
    getcell $cell child 0 0 parent [q $x]um [q $y]um
    identify $name
    set fixed [cellname list property $cell FIXED_BBOX]
    set ringx($name) [expr {[lindex $fixed 2] * 0.005}]
    set ringy($name) [expr {[lindex $fixed 3] * 0.005}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name c $layer
    port make
}

set yc 0.0
set yb 19.0
set ya 40.5

# input pair, two rows of 16 fingers in one p-well ring, common centroid
set pitch 2.29
place pair nfet_01v8_lvt 0 $yb w 10 l 2 nf 16 m 2 viagl 100 viagr 100
set top [expr {$yb + 5.545}]
set bot [expr {$yb - 5.545}]
set units(top) {A B B A A B B A}
set units(bot) {B A A B B A A B}
set fold(top,A) [expr {$top + 3.0}]
set fold(top,B) [expr {$top - 3.0}]
set fold(bot,A) [expr {$bot - 3.0}]
set fold(bot,B) [expr {$bot + 3.0}]
set gate(top,A) [expr {$top + 5.305}]
set gate(top,B) [expr {$top - 5.275}]
set gate(bot,A) [expr {$bot + 5.275}]
set gate(bot,B) [expr {$bot - 5.305}]
foreach row {top bot} {
    set rc [set $row]
    for {set i 0} {$i <= 16} {incr i 2} {
        v1 [expr {($i - 8) * $pitch}] $rc
    }
    set k 0
    foreach side $units($row) {
        v1 [expr {(2 * $k + 1 - 8) * $pitch}] $fold($row,$side)
        foreach f [list [expr {2 * $k}] [expr {2 * $k + 1}]] {
            v1 [expr {($f - 7.5) * $pitch}] $gate($row,$side) h
        }
        lappend drains($row,$side) [expr {(2 * $k + 1 - 8) * $pitch}]
        lappend fingers($row,$side) [expr {(2 * $k - 7.5) * $pitch}] [expr {(2 * $k - 6.5) * $pitch}]
        incr k
    }
    hwire m2 $rc -20 20 1.0
    v1 -$ringx(pair) $rc
    v1 $ringx(pair) $rc
    v2 -20 $rc
    v2 20 $rc
    hwire m2 $fold($row,A) -23 [expr {[tcl::mathfunc::max {*}$drains($row,A)] + 0.3}] 1.0
    v2 -23 $fold($row,A)
    hwire m2 $fold($row,B) [expr {[tcl::mathfunc::min {*}$drains($row,B)] - 0.3}] 23 1.0
    v2 23 $fold($row,B)
    hwire m2 $gate($row,A) -21.5 [tcl::mathfunc::max {*}$fingers($row,A)] 0.32
    v2 -21.5 $gate($row,A)
    hwire m2 $gate($row,B) [tcl::mathfunc::min {*}$fingers($row,B)] 21.5 0.32
    v2 21.5 $gate($row,B)
}
vwire m3 -21.5 $gate(top,A) $gate(bot,A)
vwire m3 21.5 $gate(top,B) $gate(bot,B)
port_label inp metal3 -21.75 [expr {$yb + 2.0}] -21.25 [expr {$yb + 3.0}]
port_label inn metal3 21.25 [expr {$yb - 3.0}] 21.75 [expr {$yb - 2.0}]

# isolated p-well of the pair, its n-well ring on VDDA
box values -20.955um [q [expr {$yb - 13.395}]]um 20.955um [q [expr {$yb + 13.395}]]um
sky130::deep_nwell_draw
set ytie [expr {$yb + 12.5}]
rect li -21.135 [expr {$ytie - 0.25}] -20.835 [expr {$ytie + 0.25}]
rect mcon -21.07 [expr {$ytie - 0.085}] -20.9 [expr {$ytie + 0.085}]
rect m1 -21.185 [expr {$ytie - 0.2}] -20.785 [expr {$ytie + 0.2}]
v1 -20.985 $ytie none
hwire m2 $ytie -26.2 -20.985 0.4
v2 -26.2 $ytie

# folding sources AABBBBAA, cascodes beside them, replica branch on the right
place fold pfet_01v8 0 $ya w 4 l 2 nf 8 viagl 100 viagr 100
place xm6 pfet_01v8 -13.2 $ya w 4 l 0.5 nf 2 viagl 100 viagr 100
place xm5 pfet_01v8 13.2 $ya w 4 l 0.5 nf 2 viagl 100 viagr 100
place xm37 pfet_01v8 28.0 $ya w 4 l 0.5 nf 2 viagl 100 viagr 100
place xm36 pfet_01v8 33.1 $ya w 4 l 2 nf 1 viagl 100 viagr 100
set ysup [expr {$ya + 1.3}]
set ymid $ya
set ylow [expr {$ya - 1.3}]
set ygp [expr {$ya + 2.35}]
set yvbp [expr {$ya + 4.5}]
set yvbpc [expr {$ya + 5.3}]
foreach i {0 2 4 6 8} { v1 [expr {($i - 4) * $pitch}] $ysup }
foreach i {1 7} { v1 [expr {($i - 4) * $pitch}] $ylow }
foreach i {3 5} { v1 [expr {($i - 4) * $pitch}] $ymid }
for {set f 0} {$f < 8} {incr f} { v1 [expr {($f - 3.5) * $pitch}] $ygp h }
hwire m2 $ygp [expr {-3.5 * $pitch}] [expr {3.5 * $pitch}] 0.32
vwire m2 0 $ygp $yvbp 0.3
v2 0 $yvbp
foreach {name x outer middle} [list xm6 -13.2 $ymid $ylow xm5 13.2 $ylow $ymid xm37 28.0 $ylow $ymid] {
    v1 [expr {$x - 0.79}] $outer
    v1 [expr {$x + 0.79}] $outer
    v1 $x $middle
    v1 [expr {$x - 0.395}] $ygp h
    v1 [expr {$x + 0.395}] $ygp h
    hwire m2 $ygp [expr {$x - 0.395}] [expr {$x + 0.395}] 0.32
    vwire m2 $x $ygp $yvbpc 0.3
    v2 $x $yvbpc
}
v1 [expr {33.1 - 1.145}] $ylow
v1 [expr {33.1 + 1.145}] $ysup
v1 33.1 $ygp h
vwire m2 33.1 $ygp $yvbp 0.3
v2 33.1 $yvbp
foreach {name x} {fold 0 xm6 -13.2 xm5 13.2 xm37 28.0 xm36 33.1} {
    v1 [expr {$x - $ringx($name)}] $ysup
    v1 [expr {$x + $ringx($name)}] $ysup
}
hwire m2 $ysup -26.2 [expr {33.1 + $ringx(xm36)}] 0.8
v2 -26.2 $ysup
port_label VDDA metal2 -20 [expr {$ysup - 0.3}] -18 [expr {$ysup + 0.3}]
hwire m2 $ymid -23 [expr {2 * $pitch + 0.3}] 0.8
v2 -23 $ymid
hwire m2 $ylow [expr {-3 * $pitch - 0.3}] 23 0.8
v2 23 $ylow
vwire m3 -23 $fold(bot,A) $ymid
vwire m3 23 $fold(bot,B) $ylow
hwire m2 $ylow -24.5 -13.2 0.8
v24 -24.5 $ylow -0.7
hwire m2 $ymid 13.2 24.5 0.8
v24 24.5 $ymid 0.7
hwire m2 $ylow [expr {28.0 - 0.79}] [expr {33.1 - 1.145}] 0.8
hwire m2 $ymid 28.0 36.0 0.8
v24 36.0 $ymid 0.7
hwire m3 $yvbp 0 33.1
hwire m3 $yvbpc -13.2 28.0
port_label vbp metal3 4 [expr {$yvbp - 0.25}] 5 [expr {$yvbp + 0.25}]
port_label vbpc metal3 4 [expr {$yvbpc - 0.25}] 5 [expr {$yvbpc + 0.25}]

# tail and sinks under one gate, cascodes beside them, replica branch on the right
place sink nfet_01v8 0 $yc w 2 l 2 nf 8 viagl 100 viagr 100
place xm8 nfet_01v8 -13.2 $yc w 2 l 0.5 nf 1 viagl 100 viagr 100
place xm7 nfet_01v8 13.2 $yc w 2 l 0.5 nf 1 viagl 100 viagr 100
place xm38 nfet_01v8 28.0 $yc w 2 l 0.5 nf 1 viagl 100 viagr 100
place xm39 nfet_01v8 31.8 $yc w 2 l 2 nf 1 viagl 100 viagr 100
set yup [expr {$yc + 0.45}]
set ydn [expr {$yc - 0.45}]
set ygn [expr {$yc - 1.305}]
set ygc [expr {$yc + 1.305}]
set yvbnc [expr {$yc + 3.0}]
set ytail [expr {$yc + 4.0}]
set yref [expr {$yc + 2.0}]
set xref 27.2
foreach i {1 3 5 7} { v1 [expr {($i - 4) * $pitch}] $ydn }
foreach i {2 4 6} { v1 [expr {($i - 4) * $pitch}] $yup }
hwire m2 $yup [expr {-2 * $pitch}] [expr {2 * $pitch}] 0.6
vwire m2 0 $yup $ytail 0.3
v2 0 $ytail
vwire m3 -20 $top $ytail
vwire m3 20 $top $ytail
hwire m3 $ytail -20 20
for {set f 0} {$f < 8} {incr f} { v1 [expr {($f - 3.5) * $pitch}] $ygn h }
hwire m2 $ygn [expr {-3.5 * $pitch}] [expr {3.5 * $pitch}] 0.32
v1 [expr {-4 * $pitch}] $yup
v1 [expr {-13.2 + 0.395}] $yup
hwire m2 $yup [expr {-4 * $pitch}] [expr {-13.2 + 0.395}] 0.3
v1 [expr {4 * $pitch}] $yup
v1 [expr {13.2 - 0.395}] $yup
hwire m2 $yup [expr {4 * $pitch}] [expr {13.2 - 0.395}] 0.3
v1 [expr {-13.2 - 0.395}] $yup
hwire m2 $yup -24.5 [expr {-13.2 - 0.395}] 0.3
v24 -24.5 $yup -0.7
v1 [expr {13.2 + 0.395}] $yup
hwire m2 $yup [expr {13.2 + 0.395}] 24.5 0.3
v24 24.5 $yup 0.7
foreach x {-13.2 13.2 28.0} {
    v1 $x $ygc h
    vwire m2 $x $ygc $yvbnc 0.3
    v2 $x $yvbnc
}
hwire m3 $yvbnc -13.2 28.0
port_label vbnc metal3 4 [expr {$yvbnc - 0.25}] 5 [expr {$yvbnc + 0.25}]
v1 [expr {28.0 + 0.395}] $yup
v1 [expr {31.8 - 1.145}] $yup
hwire m2 $yup [expr {28.0 + 0.395}] [expr {31.8 - 1.145}] 0.3
v1 [expr {31.8 + 1.145}] $ydn
v1 [expr {28.0 - 0.395}] $yup
hwire m2 $yup $xref [expr {28.0 - 0.395}] 0.38
v2 $xref $yup
v1 31.8 $ygn h
hwire m2 $ygn $xref 31.8 0.32
v2 $xref $ygn
vwire m4 36.7 $ymid $yref 0.5
v3 36.7 $yref
hwire m3 $yref $xref 36.7
foreach {name x} {sink 0 xm8 -13.2 xm7 13.2 xm38 28.0 xm39 31.8} {
    v1 [expr {$x - $ringx($name)}] $ydn
    v1 [expr {$x + $ringx($name)}] $ydn
}
hwire m2 $ydn [expr {-13.2 - $ringx(xm8)}] [expr {31.8 + $ringx(xm39)}] 0.6
port_label VSS metal2 -6 [expr {$ydn - 0.25}] -5 [expr {$ydn + 0.25}]

# common-mode feedback switches and inverters, pmos row over nmos row
set ypr -7.3
set ynr -22.0
set track(g1,en) -3.0
set track(g1,cm1b) -3.8
set track(g1,cm2b) -4.6
set track(g1,cm1) -5.4
set track(g1,cm2) -6.2
set track(m,VDDA) -11.0
set track(m,cm1b) -11.8
set track(m,cm2b) -12.6
set track(m,enb) -13.4
set track(m,outn) -14.2
set track(m,outp) -14.2
set track(m,sn) -15.0
set track(m,sp) -15.0
set track(m,sbn) -15.8
set track(m,sbp) -15.8
set track(m,vcm) -16.6
set track(m,vref) -17.4
set track(m,ctl) -18.2
set track(m,VSS) -19.0
set track(g2,cm1) -23.0
set track(g2,cm2) -23.8
set track(g2,en) -24.6
set track(g2,enb) -25.4

proc land {channel net x} {
    global track span
    lappend span($channel,$net) $x
}

# strip offset, gate contact offset and device parameters of each kind
set kind(swp) {0.32 0.53 pfet_01v8_lvt {w 0.42 l 0.35}}
set kind(swn) {0.22 0.485 nfet_01v8_lvt {w 0.42 l 0.15}}
set kind(invp) {0.395 0.82 pfet_01v8 {w 1 l 0.5}}
set kind(invn) {0.395 0.525 nfet_01v8 {w 0.5 l 0.5}}
set kind(pd) {0.645 0.485 nfet_01v8 {w 0.42 l 1}}

set prow {
    0 xm29 swp sn vcm cm1b
    1 xm31 swp sn outn cm2b
    2 xm33 swp sbn vref cm1b
    3 xm35 swp sbn ctl cm2b
    4 xm12 invp VDDA enb en
    5 xm14 invp VDDA cm1b cm1
    6 xm16 invp VDDA cm2b cm2
    8 xm27 swp ctl sbp cm2b
    9 xm25 swp vref sbp cm1b
    10 xm23 swp outp sp cm2b
    11 xm21 swp vcm sp cm1b
}
set nrow {
    0 xm28 swn sn vcm cm1
    1 xm30 swn sn outn cm2
    2 xm32 swn sbn vref cm1
    3 xm34 swn sbn ctl cm2
    4 xm13 invn VSS enb en
    5 xm15 invn VSS cm1b cm1
    6 xm17 invn VSS cm2b cm2
    7 xm11 pd ctl VSS enb
    8 xm26 swn ctl sbp cm2
    9 xm24 swn vref sbp cm1
    10 xm22 swn outp sp cm2
    11 xm20 swn vcm sp cm1
}

set pbottom $ypr
foreach {slot name type left right g} $prow {
    lassign $kind($type) half gc device params
    set x [expr {-16.5 + 3 * $slot}]
    set cell [devcell $device {*}$params nf 1 viagt 100]
    set ry [expr {[lindex [cellname list property $cell FIXED_BBOX] 3] * 0.005}]
    set y [expr {$ypr - $ry}]
    place $name $device $x $y {*}$params nf 1 viagt 100
    set pbottom [expr {min($pbottom, $y - $ry - 0.265)}]
    foreach net [list $left $right] dx [list -$half $half] {
        set xs [expr {$x + $dx}]
        v1 $xs $y
        vwire m2 $xs $y $track(m,$net) 0.26
        v2 $xs $track(m,$net)
        land m $net $xs
    }
    set yg [expr {$y + $gc + 0.03}]
    v1 $x $yg
    if {$type eq "swp"} {
        rect m1 [expr {$x - 0.15}] [expr {$y - $gc - 0.185}] [expr {$x + 0.15}] [expr {$y - $gc + 0.115}]
    }
    vwire m2 $x $yg $track(g1,$g) 0.26
    v2 $x $track(g1,$g)
    land g1 $g $x
}
foreach {slot name type left right g} $nrow {
    lassign $kind($type) half gc device params
    set x [expr {-16.5 + 3 * $slot}]
    set cell [devcell $device {*}$params nf 1 viagb 100]
    set ry [expr {[lindex [cellname list property $cell FIXED_BBOX] 3] * 0.005}]
    set y [expr {$ynr + $ry}]
    place $name $device $x $y {*}$params nf 1 viagb 100
    foreach net [list $left $right] dx [list -$half $half] {
        set xs [expr {$x + $dx}]
        v1 $xs $y
        vwire m2 $xs $y $track(m,$net) 0.26
        v2 $xs $track(m,$net)
        land m $net $xs
    }
    set yg [expr {$y - $gc - 0.03}]
    v1 $x $yg
    if {$type eq "swn"} {
        rect m1 [expr {$x - 0.15}] [expr {$y + $gc - 0.115}] [expr {$x + 0.15}] [expr {$y + $gc + 0.185}]
    }
    vwire m2 $x $yg $track(g2,$g) 0.26
    v2 $x $track(g2,$g)
    land g2 $g $x
}
rect nwell -17.755 $pbottom 17.755 [expr {$ypr + 0.265}]
hwire m1 $ypr -26.2 [expr {16.5 + 0.9}] 0.3
v1 -25.6 $ypr
hwire m2 $ypr -26.2 -25.6 0.3
v2 -26.2 $ypr
hwire m1 $ynr -17.4 26.2 0.3
v1 26.2 $ynr

# risers between the channels, at the slot boundaries
foreach {net x from to} {en -6.0 g1 g2 cm1 -3.0 g1 g2 cm2 0.0 g1 g2 cm1b 6.0 m g1 cm2b 9.0 m g1 enb -9.0 m g2} {
    vwire m2 $x $track($from,$net) $track($to,$net) 0.3
    v2 $x $track($from,$net)
    v2 $x $track($to,$net)
    land $from $net $x
    land $to $net $x
}
vwire m2 3.0 $ygn $track(m,ctl) 0.3
v2 3.0 $track(m,ctl)
land m ctl 3.0
vwire m3 -26.2 $ysup $track(m,VDDA)
land m VDDA -26.2
vwire m2 26.2 $ydn $ynr 0.3
v2 26.2 $track(m,VSS)
land m VSS 26.2
vwire m3 $xref $yref $track(m,vref)
land m vref $xref
vwire m4 -25.2 $ylow $track(m,outn)
v3 -25.2 $track(m,outn)
land m outn -25.2
vwire m4 25.2 $ymid $track(m,outp)
v3 25.2 $track(m,outp)
land m outp 25.2

# capacitors, both plates brought up on metal4
set ycap -29.9
foreach {name x topnet botnet} {c2 -21.0 outn ctl c4 -12.0 sn sbn c3 12.0 sp sbp c1 21.0 outp ctl} {
    set cell [devcell cap_mim_m3_1 w 5 l 5]
    getcell $cell child 0 0 parent [q $x]um [q $ycap]um
    identify $name
    set xt [expr {$x - 0.73}]
    set xb [expr {$x + 3.17}]
    vwire m4 $xt $ycap $track(m,$topnet) 0.6
    v3 $xt $track(m,$topnet)
    land m $topnet $xt
    vwire m4 $xb [expr {$ycap + 2.0}] $track(m,$botnet) 0.48
    v3 $xb $track(m,$botnet)
    land m $botnet $xb
}

foreach key [array names span] {
    lassign [split $key ,] channel net
    hwire m3 $track($channel,$net) [tcl::mathfunc::min {*}$span($key)] [tcl::mathfunc::max {*}$span($key)]
}
port_label vcm metal3 -1 [expr {$track(m,vcm) - 0.25}] 0 [expr {$track(m,vcm) + 0.25}]
port_label en metal3 -5.5 [expr {$track(g2,en) - 0.25}] -5.0 [expr {$track(g2,en) + 0.25}]
port_label cm1 metal3 -3.6 [expr {$track(g2,cm1) - 0.25}] -3.3 [expr {$track(g2,cm1) + 0.25}]
port_label cm2 metal3 -0.6 [expr {$track(g2,cm2) - 0.25}] -0.3 [expr {$track(g2,cm2) + 0.25}]
port_label outp metal4 24.95 -5 25.45 -4
port_label outn metal4 -25.45 -5 -24.95 -4
rect m3 -27.45 -0.3 -26.85 0.3
port_label vbn metal3 -27.45 -0.3 -26.85 0.3
box values -2um [q [expr {$track(m,ctl) - 0.25}]]um -1um [q [expr {$track(m,ctl) + 0.25}]]um
label ctl c metal3

select top cell
file mkdir build/layout
gds write build/layout/ota.gds
quit -noprompt
