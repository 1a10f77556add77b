# MIRROR RATIOS
# Keep these equal to the .param lines of cells/bias_ref.spice, and the resistor lengths
# below equal to the schematic's, or LVS fails on the sizes.
set wunit 8.0
set n_boost 10.5
set n_tail 4.78
set n_sink 1.8
set n_boost_medium 17.4
set n_tail_medium 0.55
set n_sink_medium 1.2
set n_buf_medium 1.8
set n_boost_high 10.4
set n_sink_high 0.75
set n_buf_high 2.7

# A script error must not leave an older GDS behind for make to find.
file delete -force build/layout/bias_ref.gds

drc off
snap internal
units microns
cellname create bias_ref
load bias_ref

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

array set lower {via1 m1 via2 m2 via3 m3 via4 m4}
array set upper {via1 m2 via2 m3 via3 m4 via4 m5}

# One cut with a 0.29 um pad on each metal.
proc via {cut x y} {
    global lower upper
    foreach layer [list $lower($cut) $upper($cut)] {
        rect $layer [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stacked cuts. The metals between them get 0.39 um pads to meet minimum area.
proc stack {x y cuts} {
    global upper
    foreach cut [lrange $cuts 0 end-1] {
        rect $upper($cut) [expr {$x - 0.195}] [expr {$y - 0.195}] [expr {$x + 0.195}] [expr {$y + 0.195}]
    }
    foreach cut $cuts { via $cut $x $y }
}

# Place a generated device with its centre at (x, y).
proc device {name type x y args} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set bounds [box values]
    set left [expr {$x - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
    set bottom [expr {$y - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
    move to ${left}um ${bottom}um
    select clear
}

# Source and drain column k of a MOS with nf fingers, centred at x.
proc column {x l nf k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

# Long gates get S/D vias cut short, since full ones come within 0.105 um of the gate strap on Metal2.
proc coverage {w} {
    expr {int(100.0 * ($w - 0.40) / ($w - 0.15))}
}

proc mos {name type x y w l nf args} {
    set options [list w $w l $l nf $nf conn_gates 1]
    if {$l >= 0.42} {
        set cut [coverage $w]
        lappend options viasrc $cut viadrn $cut
    }
    device $name $type $x $y {*}$options {*}$args
}

# Single-finger gate contacts are too small for Metal2 minimum area, so widen them.
proc gate_pad {x y} {
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.145}] [expr {$x + 0.4}] [expr {$y + 0.145}]
}

# The generator's gate strap narrows between contacts, and a via pad on it leaves notches, so fill it out.
proc gate_strap {x y l nf} {
    rect m2 [column $x $l $nf 0] [expr {$y - 0.145}] [column $x $l $nf $nf] [expr {$y + 0.145}]
}

proc resistor {name kind x y l w} {
    device $name $kind $x $y w $w l $l guard 0 bar 0
}

# Substrate tap ring on the inner box x1 y1 x2 y2.
proc tap_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect m1 [expr {$a + 0.02}] [expr {$b + 0.02}] [expr {$c - 0.02}] [expr {$d - 0.02}]
        rect psc [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
}

proc port_label {name index layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# FLOORPLAN
set east 130.8                          ;# port edge
set track(vss) 30.2                     ;# channel above the resistors
set track(nr) 30.8
set track(vddr) 31.4
set track(nd1) 32.0
set track(ndf) 32.6
set track(vbuf) 33.2
set trunk(vddr_w) 0.6
set trunk(vss_w) 1.4
set trunk(st) 2.2
set trunk(nr) 28.6
set trunk(na) 29.4
set trunk(vp) 30.2
set trunk(vss) 31.0
set trunk(vss_e) 64.6

# NMOS ARRAY
# XNA sits in the middle of its eight XNB units, with a ring of dummies around them.
set lnb 0.75                            ;# gate length of XNA and XNB
set ax 13.0
set ay 38.0
set px [expr {2 * $lnb + 1.9}]
set py 5.6
set number 1
set nb_centres {}
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 5} {incr col} {
        set x [expr {$ax + $col * $px}]
        set y [expr {$ay + $row * $py}]
        if {$row == 0 || $row == 4 || $col == 0 || $col == 4} {
            set role dummy
        } elseif {$row == 2 && $col == 2} {
            set role na
        } else {
            set role nb
        }
        set name [expr {$role eq "dummy" ? "xdm${row}${col}" : ($role eq "na" ? "xna" : "xnb$number")}]
        if {$role eq "nb"} { incr number }
        mos $name sg13_lv_nmos $x $y 4 $lnb 2 guard 0
        set left [column $x $lnb 2 0]
        set right [column $x $lnb 2 2]
        switch $role {
            dummy {
                foreach k {0 1 2} { via via2 [column $x $lnb 2 $k] [expr {$y - 1.3}] }
                gate_strap $x [expr {$y - 2.22}] $lnb 2
                via via2 $x [expr {$y - 2.22}]
            }
            na {
                via via2 $x [expr {$y + 0.45}]
                via via2 $left [expr {$y - 1.3}]
                via via2 $right [expr {$y - 1.3}]
                gate_strap $x [expr {$y + 2.22}] $lnb 2
                via via2 $x [expr {$y + 2.22}]
            }
            nb {
                via via2 $x [expr {$y + 1.3}]
                lappend nb_centres $x $y
                gate_strap $x [expr {$y + 2.22}] $lnb 2
                via via2 $x [expr {$y + 2.22}]
            }
        }
    }
}

# NB source straps to nr
set units [expr {[llength $nb_centres] / 2}]
for {set k 0} {$k < $units} {incr k} {
    lassign [lrange $nb_centres [expr {2 * $k}] [expr {2 * $k + 1}]] x y
    via via2 [column $x $lnb 2 0] [expr {$y - 0.45}]
    via via2 [column $x $lnb 2 2] [expr {$y - 0.45}]
}

# ARRAY LINES
set first [column $ax $lnb 2 0]
for {set row 0} {$row < 5} {incr row} {
    set y [expr {$ay + $row * $py}]
    hwire m3 [expr {$y - 1.3}] $first $trunk(vss)
    hwire m3 [expr {$y - 2.22}] $ax $trunk(vss)
    via via3 $trunk(vss) [expr {$y - 1.3}]
    via via3 $trunk(vss) [expr {$y - 2.22}]
    if {$row == 0 || $row == 4} { continue }
    set inner [expr {$ax + $px}]
    hwire m3 [expr {$y + 1.3}] [column $inner $lnb 2 0] $trunk(vp)
    hwire m3 [expr {$y - 0.45}] [column $inner $lnb 2 0] $trunk(nr)
    hwire m3 [expr {$y + 2.22}] $inner $trunk(na)
    via via3 $trunk(vp) [expr {$y + 1.3}]
    via via3 $trunk(nr) [expr {$y - 0.45}]
    via via3 $trunk(na) [expr {$y + 2.22}]
}
set y [expr {$ay + 2 * $py}]
hwire m3 [expr {$y + 0.45}] [expr {$ax + 2 * $px}] $trunk(na)
via via3 $trunk(na) [expr {$y + 0.45}]

set ring_left [expr {$ax - $px / 2 - 0.18}]
set ring_right [expr {$ax + 4.5 * $px + 0.18}]
set ring_bottom [expr {$ay - 2.97}]
set ring_top [expr {$ay + 4 * $py + 2.97}]
tap_ring $ring_left $ring_bottom $ring_right $ring_top
stack [expr {$ring_right - 0.15}] [expr {$ay - 1.3}] {via1 via2}

# PMOS ROW
# Every PMOS has its diffusion bottom at yp, so one Metal2 strap at yp - 0.22 joins all mirror gates.
set yp 66.6
set w_pab 4.0
set w_pb2 [expr {round($n_boost * $wunit / 8 * 100) / 100.0}]
set w_pt [expr {round($n_tail * $wunit / 4 * 100) / 100.0}]
set w_ps [expr {round($n_sink * $wunit / 2 * 100) / 100.0}]
set x_pab 29.0
set x_pb2 40.5
set x_pt 51.9
set x_ps 58.8
mos xpab sg13_lv_pmos $x_pab [expr {$yp + $w_pab / 2}] $w_pab 1 4 guard 1
mos xpb2 sg13_lv_pmos $x_pb2 [expr {$yp + $w_pb2 / 2}] $w_pb2 1 8 guard 1
mos xpt sg13_lv_pmos $x_pt [expr {$yp + $w_pt / 2}] $w_pt 1 4 guard 1
mos xps sg13_lv_pmos $x_ps [expr {$yp + $w_ps / 2}] $w_ps 1 2 guard 1
set w_max [expr {max($w_pab, $w_pb2, $w_pt, $w_ps)}]

set gate_y [expr {$yp - 0.22}]
set source_y [expr {$yp + 0.8}]
set drain_y [expr {$yp + 2.0}]
hwire m2 $gate_y [column $x_pab 1 4 0] [column $x_ps 1 2 2] 0.29

# Sources to vddr
# The mirror outputs keep their drains on the inner columns, as the schematic's ad and pd assume.
foreach k {1 3} { via via2 [column $x_pab 1 4 $k] $source_y }
foreach {x nf} [list $x_pb2 8 $x_pt 4 $x_ps 2] {
    for {set k 0} {$k <= $nf} {incr k 2} { via via2 [column $x 1 $nf $k] $source_y }
}

# XPA and XPB interdigitated as A B B A, drains of XPA outside
via via2 [column $x_pab 1 4 0] $drain_y
via via2 [column $x_pab 1 4 4] $drain_y
hwire m3 $drain_y [column $x_pab 1 4 0] [column $x_pab 1 4 4]
via via3 $trunk(na) $drain_y
vwire m4 $trunk(na) $drain_y [expr {$ay + $py + 2.22}]

set vp_y [expr {$yp + 3.0}]
via via2 $x_pab $vp_y
hwire m3 $vp_y $x_pab $trunk(vp)
via via3 $trunk(vp) $vp_y
stack $trunk(vp) $gate_y {via2 via3}
vwire m4 $trunk(vp) $vp_y [expr {$ay + $py + 1.3}]

set out(vb2) 47.2
set out(vtail) 55.4
set out(vsink) 61.4
foreach {net x nf} [list vb2 $x_pb2 8 vtail $x_pt 4 vsink $x_ps 2] {
    for {set k 1} {$k < $nf} {incr k 2} { via via2 [column $x 1 $nf $k] $drain_y }
    hwire m3 $drain_y [column $x 1 $nf 1] $out($net)
    via via3 $out($net) $drain_y
}

# The merged nwell joins every ring, so one tie to vddr is enough.
set pab_ring [expr {$x_pab - 2 * 1.38 - 0.51}]
stack $pab_ring $source_y {via1 via2}

# START-UP PULL-UP
# XSU shares the PMOS well. Its gate goes to vss, its drain to st.
set x_su 13.0
set y_su [expr {$yp + 2.0}]
# Shorter gate contacts keep the gate's Metal1 clear of the widened S/D pads of this 0.15 um device.
device xsu sg13_lv_pmos $x_su $y_su w 0.15 l 20 nf 1 guard 1 polycov 90 viagate 90
foreach side {-1 1} {
    rect m1 [expr {$x_su + $side * 10.07}] [expr {$y_su - 0.25}] [expr {$x_su + $side * 10.37}] [expr {$y_su + 0.25}]
}
set su_drain [expr {$x_su - 10.22}]
set su_source [expr {$x_su + 10.22}]
rect m2 [expr {$su_drain + 0.1}] [expr {$y_su - 0.145}] [expr {$trunk(st) - 0.145}] [expr {$y_su + 0.145}]
stack $trunk(st) $y_su {via2 via3}
rect m2 [expr {$su_source - 0.1}] [expr {$y_su - 0.145}] [expr {$su_source + 0.83}] [expr {$y_su + 0.145}]
set su_tie [expr {$su_source + 0.68}]
via via2 $su_tie $y_su
vwire m3 $su_tie $y_su $source_y
hwire m3 $source_y $su_tie [column $x_ps 1 2 2]
set su_gate [expr {$y_su + 0.305}]
via via2 [expr {$x_su - 9.0}] $su_gate
vwire m3 [expr {$x_su - 9.0}] $su_gate 70.0
hwire m3 70.0 [expr {$x_su - 9.0}] $trunk(vss_w)
via via3 $trunk(vss_w) 70.0
hwire m3 70.6 $trunk(vddr_w) $su_tie
vwire m3 $su_tie 70.6 $y_su
via via3 $trunk(vddr_w) 70.6

set nwell_left [expr {$x_su - 11.19}]
set nwell_right [expr {$x_ps + 2.35}]
rect nwell $nwell_left [expr {$yp - 1.05}] $nwell_right [expr {$yp + $w_max + 1.05}]

# START-UP
set x_su2 6.0
set y_sd [expr {$ay + 2 * $py}]
mos xsd sg13_lv_nmos $x_su2 $y_sd 4 0.25 1 guard 1
via via2 [column $x_su2 0.25 1 0] [expr {$y_sd + 1.0}]
hwire m3 [expr {$y_sd + 1.0}] [column $x_su2 0.25 1 0] $trunk(st)
via via3 $trunk(st) [expr {$y_sd + 1.0}]
via via2 [column $x_su2 0.25 1 1] [expr {$y_sd - 1.0}]
hwire m3 [expr {$y_sd - 1.0}] [column $x_su2 0.25 1 1] $trunk(vss_w)
via via3 $trunk(vss_w) [expr {$y_sd - 1.0}]
gate_pad $x_su2 [expr {$y_sd + 2.22}]
gate_pad $x_su2 [expr {$y_sd - 2.22}]
via via2 $x_su2 [expr {$y_sd + 2.22}]
hwire m3 [expr {$y_sd + 2.22}] $x_su2 [expr {$ax + $px}]

set y_si [expr {$ay + $py + 1.3}]
device xsi sg13_lv_nmos $x_su2 $y_si w 0.3 l 1 nf 1 guard 1
set si_left [column $x_su2 1 1 0]
set si_right [column $x_su2 1 1 1]
foreach side {-1 1} {
    rect m1 [expr {$x_su2 + $side * 0.62}] [expr {$y_si - 0.3}] [expr {$x_su2 + $side * 0.84}] [expr {$y_si + 0.3}]
}
rect m2 [expr {$si_right - 0.1}] [expr {$y_si - 0.145}] [expr {$si_right + 0.81}] [expr {$y_si + 0.145}]
via via2 [expr {$si_right + 0.66}] $y_si
hwire m3 $y_si [expr {$si_right + 0.66}] [column [expr {$ax + $px}] $lnb 2 0]
rect m2 [expr {$si_left - 0.81}] [expr {$y_si - 0.145}] [expr {$si_left + 0.1}] [expr {$y_si + 0.145}]
via via2 [expr {$si_left - 0.66}] $y_si
hwire m3 $y_si [expr {$si_left - 0.66}] $trunk(vss_w)
via via3 $trunk(vss_w) $y_si
via via2 $x_su2 [expr {$y_si + 0.37}]
vwire m3 $x_su2 [expr {$y_si + 0.37}] [expr {$y_si + 1.1}]
hwire m3 [expr {$y_si + 1.1}] $x_su2 $trunk(st)
via via3 $trunk(st) [expr {$y_si + 1.1}]
vwire m4 $trunk(st) [expr {$y_si + 1.1}] $y_su

# KICK CAPACITOR
# Bottom plate (Metal5) to st, top plate (TopMetal1) to vddr through a stack beside the cap.
set y_ck 57.8
device xck cap_cmim $x_su2 $y_ck w 5 l 5
rect m5 [expr {$trunk(st) - 0.3}] [expr {$y_ck - 0.5}] [expr {$x_su2 - 3.0}] [expr {$y_ck + 0.5}]
via via4 $trunk(st) $y_ck
set y_top 63.5
rect metal6 [expr {$x_su2 - 0.85}] [expr {$y_ck + 2.0}] [expr {$x_su2 + 0.85}] [expr {$y_top + 0.85}]
rect m5 [expr {$x_su2 - 0.5}] [expr {$y_top - 0.5}] [expr {$x_su2 + 0.5}] [expr {$y_top + 0.5}]
rect via5 [expr {$x_su2 - 0.31}] [expr {$y_top - 0.31}] [expr {$x_su2 + 0.31}] [expr {$y_top + 0.31}]
stack $x_su2 $y_top {via3 via4}
hwire m3 $y_top $x_su2 $trunk(vddr_w)
via via3 $trunk(vddr_w) $y_top

# RESISTORS
# Long resistor bodies are cut into straight segments in series, joined by Metal2 at their heads.
# Each chain must keep the parity of its segment count, since its terminals sit at fixed ends.
set rb 3.0                              ;# bottom of every body

# name, kind, length, width, segments, pitch, space after
# The rsil group keeps its own EXTBlock 0.31 um clear of the rppd hints and of pSD. A merged
# EXTBlock would put the rsil contacts under the rppd contact rule (Rppd.c) and fail it.
set resistors {
    xrref rppd 38 1 2 2.0 0.3
    xrsil rsil 261 0.5 10 0.7 0.7
    xtop1 rppd 50 0.5 3 1.4 0.3
    xbot1 rppd 50 0.5 3 1.4 0.3
    xtopf rppd 32.7 0.5 2 1.2 0.3
    xbotf rppd 156 0.5 6 1.2 0.3
}

# The rsil contacts sit 0.04 um closer to the body than the rppd ones.
proc head {name end} {
    global rb piece kind
    set reach [expr {$kind($name) eq "rsil" ? 0.2 : 0.24}]
    expr {$end eq "top" ? $rb + $piece($name) + $reach : $rb - $reach}
}

proc strap {xa xb y w} {
    set half [expr {$w / 2.0 - 0.07}]
    rect m2 [expr {$xa - $half}] [expr {$y - 0.185}] [expr {$xb + $half}] [expr {$y + 0.185}]
}

proc tap_up {x y net} {
    global track
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.185}] [expr {$x + 0.3}] [expr {$y + 0.185}]
    stack $x $y {via2 via3}
    vwire m4 $x $y $track($net)
    via via3 $x $track($net)
}

set x 3.5
foreach {name type total w count pitch space} $resistors {
    set kind($name) $type
    set piece($name) [expr {round(double($total) / $count * 200) / 200.0}]
    for {set k 0} {$k < $count} {incr k} {
        resistor ${name}_$k $type $x [expr {$rb + $piece($name) / 2.0}] $piece($name) $w
        set seg($name,$k) $x
        set x [expr {$x + $pitch}]
    }
    set last($name) $seg($name,[expr {$count - 1}])
    for {set k 0} {$k < $count - 1} {incr k} {
        strap $seg($name,$k) $seg($name,[expr {$k + 1}]) [head $name [expr {$k % 2 ? "top" : "bottom"}]] $w
    }
    set x [expr {$x + $space}]
}

# XRREF and XRSIL: nr to nrs to vss
tap_up $seg(xrref,0) [head xrref top] nr
vwire m2 $last(xrref) [head xrref top] [head xrsil top] 0.37
hwire m2 [head xrsil top] $last(xrref) $seg(xrsil,0) 0.37
tap_up $last(xrsil) [head xrsil top] vss

# XTOP1 and XBOT1: vddr to vb1 to nd1
# The two chains end at their last segments' bottoms, which Metal3 joins below the row.
tap_up $seg(xtop1,0) [head xtop1 top] vddr
tap_up $seg(xbot1,0) [head xbot1 top] nd1
foreach name {xtop1 xbot1} {
    set y [head $name bottom]
    rect m2 [expr {$last($name) - 0.3}] [expr {$y - 0.185}] [expr {$last($name) + 0.3}] [expr {$y + 0.185}]
    via via2 $last($name) $y
    vwire m3 $last($name) $y 1.5
}
hwire m3 1.5 $last(xtop1) $east

# XTOPF and XBOTF: vddr to vbuf to ndf
tap_up $seg(xtopf,0) [head xtopf top] vddr
tap_up $last(xtopf) [head xtopf top] vbuf
tap_up $seg(xbotf,0) [head xbotf top] vbuf
tap_up $last(xbotf) [head xbotf top] ndf

# CHANNEL TRACKS
hwire m3 $track(vss) $trunk(vss_w) $trunk(vss_e)
hwire m3 $track(nr) $seg(xrref,0) $trunk(nr)
hwire m3 $track(vddr) $trunk(vddr_w) $seg(xtopf,0)
via via3 $trunk(vss_w) $track(vss)
via via3 $trunk(vss) $track(vss)
via via3 $trunk(vss_e) $track(vss)
via via3 $trunk(nr) $track(nr)
via via3 $trunk(vddr_w) $track(vddr)
vwire m4 $trunk(vss_w) $track(vss) 70.0
vwire m4 $trunk(vddr_w) $track(vddr) 70.6
vwire m4 $trunk(vss) $track(vss) [expr {$ay + 4 * $py - 1.3}]
vwire m4 $trunk(nr) $track(nr) [expr {$ay + 3 * $py - 0.45}]

# REPLICAS
# Diode-connected NMOS at the east side, next to the core.
proc replica {name x y w l nf} {
    mos $name sg13_lv_nmos $x $y $w $l $nf guard 1
    set gate [expr {$y + $w / 2.0 + 0.22}]
    set rise [expr {$w >= 4 ? 1.0 : ($w >= 2 ? 0.4 : 0.2)}]
    if {$nf == 1} {
        gate_pad $x $gate
        gate_pad $x [expr {$y - $w / 2.0 - 0.22}]
    } else {
        gate_strap $x $gate $l $nf
    }
    via via2 $x $gate
    if {$nf == 1} {
        set drains 0
        set sources 1
    } else {
        set drains {}
        set sources {}
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2} { lappend drains $k } else { lappend sources $k }
        }
    }
    foreach k $drains {
        set column [column $x $l $nf $k]
        via via2 $column [expr {$y + $rise}]
        rect m3 [expr {$column - 0.145}] [expr {$y + $rise - 0.145}] [expr {$x + 0.145}] [expr {$gate + 0.145}]
    }
    foreach k $sources { via via2 [column $x $l $nf $k] [expr {$y - $rise}] }
    return [list $gate [column $x $l $nf [lindex $sources 0]] [expr {$y - $rise}]]
}

# A replica row repeats single fingers of the device that it sets, each with its own diffusion,
# and ends in a dummy finger on each side, all inside one tap ring. Dummies have every terminal
# on vss. The row's gate line runs on Metal3 at the top of the row.
proc replica_row {units x y w l} {
    global trunk
    set pitch [expr {$l + 1.52}]
    set gate [expr {$y + $w / 2.0 + 0.22}]
    set foot [expr {$y - $w / 2.0 - 0.22}]
    set rise [expr {$w >= 4 ? 1.0 : ($w >= 2 ? 0.4 : 0.2)}]
    set low [expr {$y - $rise}]
    set k 0
    foreach name $units {
        set xu [expr {$x + $k * $pitch}]
        set drain [column $xu $l 1 0]
        set source [column $xu $l 1 1]
        mos $name sg13_lv_nmos $xu $y $w $l 1 guard 0
        gate_pad $xu $gate
        gate_pad $xu $foot
        if {[string match *_dummy* $name]} {
            via via2 $drain $low
            via via2 $xu $foot
            vwire m3 $xu $foot $low
        } else {
            via via2 $xu $gate
            via via2 $drain [expr {$y + $rise}]
            rect m3 [expr {$drain - 0.145}] [expr {$y + $rise - 0.145}] [expr {$xu + 0.145}] [expr {$gate + 0.145}]
        }
        via via2 $source $low
        incr k
    }
    set last [expr {$x + ($k - 1) * $pitch}]
    set margin [expr {($l + 0.38) / 2.0 + 0.75}]
    set left [expr {$x - $margin}]
    tap_ring $left [expr {$foot - 0.75}] [expr {$last + $margin}] [expr {$gate + 0.75}]
    stack [expr {$left + 0.15}] $low {via1 via2}
    hwire m3 $low [expr {$left + 0.15}] [column $last $l 1 1]
    via via3 $trunk(vss_e) $low
    return $gate
}

# Rows from the top: M2 fingers, tail units, sink.
set x_rep 64.0
set level(vb2) [replica_row {xr2_dummy_l xr2a xr2b xr2_dummy_r} $x_rep 53.17 6.22 0.13]
set level(vtail) [replica_row {xrt_dummy_l xrt1 xrt2 xrt3 xrt_dummy_r} $x_rep 46.53 2 0.5]
lassign [replica xrs [expr {$x_rep - 1.5}] 38.53 1 1 1] level(vsink) source low
hwire m3 $low $source $trunk(vss_e)
via via3 $trunk(vss_e) $low
foreach net {vb2 vtail vsink} {
    hwire m3 $level($net) $out($net) $east
    via via3 $out($net) $level($net)
    vwire m4 $out($net) $level($net) $drain_y
}
vwire m4 $trunk(vss_e) $track(vss) 56.0

# XR1 is too short for the drain tap of replica, so its gate is tapped above the drain column.
set x_r1 56.0
set y_r1 [expr {$track(nd1) - 0.72}]
mos xr1 sg13_lv_nmos $x_r1 $y_r1 1 0.13 1 guard 1
gate_pad $x_r1 $track(nd1)
gate_pad $x_r1 [expr {$y_r1 - 0.72}]
set r1_drain [column $x_r1 0.13 1 0]
set r1_source [column $x_r1 0.13 1 1]
via via2 $r1_drain $track(nd1)
via via2 $r1_drain [expr {$y_r1 + 0.2}]
vwire m3 $r1_drain [expr {$y_r1 + 0.2}] $track(nd1)
via via2 $r1_source [expr {$y_r1 - 0.2}]
vwire m3 $r1_source [expr {$y_r1 - 0.2}] $track(vss)
hwire m3 $track(nd1) $seg(xbot1,0) $r1_drain
lassign [replica xrf 59.5 [expr {$track(ndf) - 1.22}] 2 0.13 1] gate source low
hwire m3 $track(ndf) $last(xbotf) 59.5
vwire m3 $source $low $track(vss)
hwire m3 $track(vbuf) $last(xtopf) $east

# MODE UNITS
# The units continue the mirror row east of XPS on its gate strap and source line, and each
# group's switch sits under it. Metal4 drops take the group's drains to the switch, and the
# switch's drains to the line that it feeds.
set mode_units [list \
    xpbm $n_boost_medium 16 xsbm 4 2 vb2 mmb \
    xpbh $n_boost_high 10 xsbh 4 2 vb2 mhb \
    xptm $n_tail_medium 2 xstm 2 1 vtail mmb \
    xpsm $n_sink_medium 2 xssm 2 1 vsink mmb \
    xpsh $n_sink_high 2 xssh 2 1 vsink mhb \
    xpfm $n_buf_medium 2 xsfm 2 1 vbuf mmb \
    xpfh $n_buf_high 2 xsfh 2 1 vbuf mhb]

set ysw 60.6                            ;# diffusion bottom of the switches
set line(vb2) $level(vb2)
set line(vtail) $level(vtail)
set line(vsink) $level(vsink)
set line(vbuf) $track(vbuf)
set line(mmb) 58.5
set line(mhb) 57.9

set left [expr {$x_ps + 2.35 + 0.8}]
set first_switch {}
set w_mode 0.0
foreach {name count nf switch w_switch nf_switch net mode} $mode_units {
    set w [expr {round($count * $wunit / $nf * 100) / 100.0}]
    set w_mode [expr {max($w_mode, $w)}]
    set x [expr {$left + (1.94 + $nf * 1.38) / 2.0}]
    mos $name sg13_lv_pmos $x [expr {$yp + $w / 2}] $w 1 $nf guard 1
    set last_column [column $x 1 $nf $nf]
    set left [expr {$left + 1.94 + $nf * 1.38 + 0.8}]

    for {set k 0} {$k <= $nf} {incr k 2} { via via2 [column $x 1 $nf $k] $source_y }

    # Fingers too short for drain_y take their drains just above the gate strap, under the source line.
    set tap [expr {$w < 2.5 ? $yp + 0.29 : $drain_y}]
    for {set k 1} {$k < $nf} {incr k 2} { via via2 [column $x 1 $nf $k] $tap }
    set drop [column $x 1 $nf [expr {$nf > 2 ? $nf / 2 + 1 : 1}]]
    hwire m3 $tap [expr {min([column $x 1 $nf 1], $drop - 0.3)}] [expr {max([column $x 1 $nf [expr {$nf - 1}]], $drop + 0.3)}] 0.29
    via via3 $drop $tap

    # Switch, source column under the drop
    set x_switch [expr {$nf_switch == 1 ? $drop + 0.255 : $drop}]
    mos $switch sg13_lv_pmos $x_switch [expr {$ysw + $w_switch / 2.0}] $w_switch 0.13 $nf_switch guard 1
    if {$first_switch eq ""} { set first_switch [expr {$x_switch - 0.97 - 0.255 * $nf_switch}] }
    set y_in [expr {$ysw + $w_switch - 0.5}]
    vwire m4 $drop $tap $y_in
    stack $drop $y_in {via2 via3}

    set y_out [expr {$ysw + 0.5}]
    set drains [expr {$nf_switch == 1 ? {1} : {0 2}}]
    foreach k $drains { via via2 [column $x_switch 0.13 $nf_switch $k] $y_out }
    set x_out [expr {[column $x_switch 0.13 $nf_switch [lindex $drains end]] + 0.7}]
    hwire m3 $y_out [column $x_switch 0.13 $nf_switch [lindex $drains 0]] $x_out
    via via3 $x_out $y_out
    vwire m4 $x_out $y_out $line($net)
    via via3 $x_out $line($net)

    set gate [expr {$ysw - 0.22}]
    if {$nf_switch == 1} {
        gate_pad $x_switch $gate
        gate_pad $x_switch [expr {$ysw + $w_switch + 0.22}]
    } else {
        gate_strap $x_switch $gate 0.13 $nf_switch
    }
    vwire m2 $x_switch $gate $line($mode) 0.29
    via via2 $x_switch $line($mode)
    if {![info exists mode_start($mode)]} { set mode_start($mode) $x_switch }
}

hwire m2 $gate_y [column $x_ps 1 2 2] $last_column 0.29
hwire m3 $source_y [column $x_ps 1 2 2] $last_column
foreach mode {mmb mhb} { hwire m3 $line($mode) $mode_start($mode) $east }

set mode_right [expr {$last_column + 0.97}]
rect nwell [expr {$x_ps + 2.35}] [expr {$yp - 1.05}] $mode_right [expr {$yp + $w_mode + 1.05}]
rect nwell $first_switch [expr {$ysw - 1.05}] $mode_right [expr {$yp - 1.05}]

# PORTS
port_label vddr 1 metal3 1.2 $track(vddr)
port_label vb1 2 metal3 [expr {$east - 0.1}] 1.5
port_label vb2 3 metal3 [expr {$east - 0.1}] $level(vb2)
port_label vtail 4 metal3 [expr {$east - 0.1}] $level(vtail)
port_label vbuf 5 metal3 [expr {$east - 0.1}] $track(vbuf)
port_label vsink 6 metal3 [expr {$east - 0.1}] $level(vsink)
port_label mmb 7 metal3 [expr {$east - 0.1}] $line(mmb)
port_label mhb 8 metal3 [expr {$east - 0.1}] $line(mhb)
port_label vss 9 metal3 2.0 $track(vss)

# EXTBLOCK
# Magic writes no EXTBlock (111/0) for rppd, so mask hints cover the rppd groups on either side
# of the rsil group, which gets its own from Magic.
proc hint {first last margin height} {
    global rb
    list [expr {$first - $margin}] [expr {$rb - 0.73}] [expr {$last + $margin}] [expr {$rb + $height + 0.73}]
}
set taller [expr {max($piece(xtop1), $piece(xbot1), $piece(xtopf), $piece(xbotf))}]
set hints [concat [hint $seg(xrref,0) $last(xrref) 0.8 $piece(xrref)] [hint $seg(xtop1,0) $last(xbotf) 0.55 $taller]]
select top cell
property MASKHINTS_EXTBLOCK $hints
gds write build/layout/bias_ref.gds
quit -noprompt
