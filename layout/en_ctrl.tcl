random seed 1
file delete -force build/layout/en_ctrl.gds

drc off
snap internal
units microns
cellname create en_ctrl
load en_ctrl

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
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

array set lower {via1 m1 via2 m2 via3 m3}
array set upper {via1 m2 via2 m3 via3 m4}

proc via {cut x y} {
    global lower upper
    foreach layer [list $lower($cut) $upper($cut)] {
        rect $layer [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# The metal between two cuts gets a 0.39 um pad for minimum area.
proc stack {x y cuts} {
    global upper
    foreach cut [lrange $cuts 0 end-1] {
        rect $upper($cut) [expr {$x - 0.195}] [expr {$y - 0.195}] [expr {$x + 0.195}] [expr {$y + 0.195}]
    }
    foreach cut $cuts { via $cut $x $y }
}

proc port_label {name index layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# DEVICES
# Every device is placed by its first gate centre x and its diffusion edge next to the
# channel, the bottom edge for PMOS and the top edge for NMOS. Gate contacts face the
# channel. viasrc 0 leaves Metal2 only on the generator's even strips, which carry the
# outputs here, while the odd strips go to the rails on Metal1.
proc finger_pitch {l} { expr {$l + 0.38} }

proc strip {x_gate l k} {
    expr {$x_gate - 0.19 - $l / 2.0 + $k * [finger_pitch $l]}
}

proc pmos {name x_gate y_bottom w l nf args} {
    set x [expr {$x_gate - 0.65 - $l / 2.0}]
    box values ${x}um [expr {$y_bottom - 0.37}]um ${x}um [expr {$y_bottom - 0.37}]um
    magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf $nf guard 0 topc 0 botc 1 \
        viagate 0 doports 0 {*}$args
}

proc nmos {name x_gate y_top w l nf args} {
    set x [expr {$x_gate - 0.34 - $l / 2.0}]
    set y [expr {$y_top - $w - 0.18}]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf $nf guard 0 topc 1 botc 0 \
        viagate 0 doports 0 {*}$args
}

# FLOORPLAN
set right 28.2                ;# block edge, ring outside
set top 15.3
set ring_w 0.3
set y_nmos 3.2                ;# NMOS diffusion tops
set y_pmos 7.8                ;# PMOS diffusion bottoms
set y_ngate [expr {$y_nmos + 0.22}]
set y_pgate [expr {$y_pmos - 0.22}]
set y_rail 13.75              ;# n-tap rail centre
set track(1) 4.4              ;# en, then mhb
set track(2) 5.0              ;# pdh, then mht
set track(3) 5.6              ;# pdc, then mmb
set track(4) 6.2              ;# mode_medium, then mhr
set track(5) 6.8              ;# mode_high

# CLAMPS
# Five 1u NMOS on the bias lines. Their drains leave downwards over the ring to the bottom edge.
set clamp_pitch 1.5
set clamp_lines {vb1 vb2 vtail vbuf vsink}
set clamp_gate0 1.605
foreach line $clamp_lines k {1 2 3 4 5} {
    set x [expr {$clamp_gate0 + ($k - 1) * $clamp_pitch}]
    nmos xc$k $x $y_nmos 1 0.13 1 viasrc 0
    set clamp_drain($line) [strip $x 0.13 0]
    vwire m2 $clamp_drain($line) [expr {$y_nmos - 0.5}] 0.1 0.2
    vwire m1 [strip $x 0.13 1] [expr {$y_nmos - 0.5}] 0.15 0.26
}
# The gate bars take their stacks in the channel, because a Metal2 pad on the bar itself
# comes within 0.16 um of the strips' Metal2.
set clamp_tap 8.6
hwire m1 $y_ngate $clamp_gate0 $clamp_tap 0.2
vwire m1 $clamp_tap $y_ngate $track(3) 0.2
stack $clamp_tap $track(3) {via1 via2}

# HEADER
# Six 5u fingers, wide and short between the vdd rail and the vddr plate. The even strips
# are vdd and rise to the rail on Metal1. The three odd strips are vddr and join a Metal3
# plate over the device.
set header_gate 2.94
set header_l 0.13
pmos xhd $header_gate $y_pmos 5 $header_l 6 conn_gates 1 viadrn 0
foreach k {0 2 4 6} {
    vwire m1 [strip $header_gate $header_l $k] [expr {$y_pmos + 4.5}] $y_rail 0.26
}
set plate_left [strip $header_gate $header_l 0]
set plate_right [strip $header_gate $header_l 6]
rect m3 $plate_left [expr {$y_pmos + 0.3}] $plate_right [expr {$y_pmos + 4.7}]
foreach k {1 3 5} {
    for {set y [expr {$y_pmos + 0.5}]} {$y < $y_pmos + 4.6} {set y [expr {$y + 0.5}]} {
        via via2 [strip $header_gate $header_l $k] $y
    }
}
set header_tap [strip $header_gate $header_l 2]
vwire m1 $header_tap $y_pgate $track(2) 0.2
stack $header_tap $track(2) {via1 via2}

# INVERTERS
# name, gate x, PMOS w and l, NMOS w, input track, output track
set inverters {
    h 10.0 2 0.13 1 1 2
    c 13.0 1 0.13 0.5 1 3
    mb 16.0 1 0.13 0.5 4 3
    hb 19.0 1 0.13 0.5 5 1
    ht 22.0 1 0.13 0.5 1 2
    hr 25.5 0.5 2 2 2 4
}
foreach {name x wp lp wn input output} $inverters {
    pmos xp$name $x $y_pmos $wp $lp 1 viasrc 0
    nmos xn$name $x $y_nmos $wn 0.13 1 viasrc 0

    # Sources to the rails
    vwire m1 [strip $x $lp 1] [expr {$y_pmos + $wp / 2.0}] $y_rail 0.26
    vwire m1 [strip $x 0.13 1] [expr {$y_nmos - $wn / 2.0}] 0.15 0.26

    # Gate strap, with its stack to the input track on the source side
    vwire m1 $x $y_ngate $y_pgate 0.2
    hwire m1 $track($input) $x [expr {$x + 0.6}] 0.2
    stack [expr {$x + 0.6}] $track($input) {via1 via2}

    # Drains down and up to the output track
    set pdrain [strip $x $lp 0]
    set ndrain [strip $x 0.13 0]
    vwire m2 $pdrain [expr {$y_pmos + $wp / 2.0}] $track($output) 0.2
    vwire m2 $ndrain [expr {$y_nmos - $wn / 2.0}] $track($output) 0.2
    via via2 $pdrain $track($output)
    if {$ndrain != $pdrain} { via via2 $ndrain $track($output) }
    set drain($name) [expr {min($pdrain, $ndrain)}]
    set input_x($name) [expr {$x + 0.6}]
}

# TRACKS
set edge_in 0.15
set edge_out [expr {$right - 0.15}]
hwire m3 $track(1) $edge_in $input_x(c)
hwire m3 $track(1) $drain(hb) $edge_out
hwire m3 $track(2) $header_tap $drain(h)
hwire m3 $track(2) $drain(ht) $input_x(hr)
hwire m3 $track(3) $clamp_tap $drain(c)
hwire m3 $track(3) $drain(mb) $edge_out
hwire m3 $track(4) $edge_in $input_x(mb)
hwire m3 $track(4) $drain(hr) $edge_out
hwire m3 $track(5) $edge_in $input_x(hb)

# N-WELL AND TAPS
set well_left 1.8
set well_right 27.2
rect nwell $well_left [expr {$y_pmos - 0.6}] $well_right [expr {$y_rail + 0.55}]
set rail_left 2.2
set rail_right 26.8
rect nsd $rail_left [expr {$y_rail - 0.15}] $rail_right [expr {$y_rail + 0.15}]
rect nsc [expr {$rail_left + 0.07}] [expr {$y_rail - 0.08}] [expr {$rail_right - 0.07}] [expr {$y_rail + 0.08}]
rect m1 [expr {$rail_left + 0.02}] [expr {$y_rail - 0.13}] [expr {$rail_right - 0.02}] [expr {$y_rail + 0.13}]

foreach {x1 y1 x2 y2} [list 0 0 $right $ring_w 0 [expr {$top - $ring_w}] $right $top \
                           0 0 $ring_w $top [expr {$right - $ring_w}] 0 $right $top] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# PORTS
port_label en 1 metal3 0.2 $track(1)
port_label mode_medium 2 metal3 0.2 $track(4)
port_label mode_high 3 metal3 0.2 $track(5)
port_label vdd 4 metal1 [expr {($rail_left + $rail_right) / 2.0}] $y_rail
port_label vddr 5 metal3 [expr {($plate_left + $plate_right) / 2.0}] [expr {$y_pmos + 4.4}]
foreach line $clamp_lines index {6 7 8 9 10} {
    port_label $line $index metal2 $clamp_drain($line) 0.15
}
port_label mmb 11 metal3 [expr {$right - 0.2}] $track(3)
port_label mhb 12 metal3 [expr {$right - 0.2}] $track(1)
port_label mhr 13 metal3 [expr {$right - 0.2}] $track(4)
port_label vss 14 metal1 [expr {$right / 2.0}] [expr {$top - 0.15}]

gds write build/layout/en_ctrl.gds
quit -noprompt
