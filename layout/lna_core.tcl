# DEVICE SIZES
# These follow cells/lna_core.spice. MOS widths are totals, and all sizes are in um.
set gate_l 0.13
set m1_w 32.0
set m1_nf 4
set m3_w 24.0
set m3_nf 3
set m2_w 112.0
set m2_nf 18
set mc_w 2.0
set mc_l 0.5
set pl_w 2.0
set pl_l 0.5
set rla_w 4.0
set rla_l 0.7
set rlb_w 2.0
set rlb_l 5.25
set r2_w 2.0
set r2_l 3.9
set rf_w 10.0
set rf_l 1.3
set r2h_w 2.0
set r2h_l 1.09
set srh_w 6.0
set srh_nf 2
set rc_w 0.5
set rc_l 200.0
set rb1_w 0.5
set rb1_l 48.0
set rb2_w 0.5
set rb2_l 23.0
set cc1_w 26.0
set cc1_l 26.0
set cc2_w 36.0
set cc2_l 36.0
set ch_side 18.0
set unit_side 26.0
set cl_units 5
set cf_units 7

# LIMITS
set segment_max 26.0   ;# longest straight rppd segment, about one capacitor side
set cap_side_max 30.0  ;# largest cap_cmim side that the generator draws

random seed 1
drc off
snap internal
units microns
cellname create lna_core
load lna_core

# DRAWING HELPERS
proc snap {value} {
    expr {round($value * 100.0) / 100.0}
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# A PMOS's own n-well inside its n+ guard ring
proc well_ring {left bottom width height} {
    global well_edge
    box values ${left}um ${bottom}um [expr {$left + $width}]um [expr {$bottom + $height}]um
    tech unlock *
    sg13g2::guard_ring_draw nsc nsd
    tech revert
    rect nwell [expr {$left - $well_edge}] [expr {$bottom - $well_edge}] \
        [expr {$left + $width + $well_edge}] [expr {$bottom + $height + $well_edge}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

array set below {via1 m1 via2 m2 via3 m3 via4 m4 via5 m5}
array set above {via1 m2 via2 m3 via3 m4 via4 m5 via5 m6}

# Lower vias get 0.4 um pads. TopVia1 gets a 1 um Metal5 pad and TopMetal1 at its
# 1.64 um minimum width.
proc via {cut x y} {
    global below above
    if {$cut eq "via5"} {
        rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    foreach layer [list $below($cut) $above($cut)] {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y cuts} {
    foreach cut $cuts { via $cut $x $y }
}

# Generated devices are placed with the lower left of their boundary (or of their
# drawing, without a guard ring) at the box.
proc place {name type x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args doports 0
}

# A strip cut back to one contact at y. Erasing its Metal1 from low to high leaves bare diffusion.
proc one_contact {x y low high} {
    global contact_size
    rect m1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    erase m1
    rect ndiffc [expr {$x - $contact_size / 2.0}] [expr {$y - $contact_size / 2.0}] \
        [expr {$x + $contact_size / 2.0}] [expr {$y + $contact_size / 2.0}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}

proc net_label {name layer x y} {
    box values [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    label $name c $layer
}

proc port_label {name index layer x y} {
    net_label $name $layer $x $y
    select area label
    port make $index
    select clear
}

# GENERATOR GEOMETRY
set rules $sg13g2::ruleset
set pitch [expr {$gate_l + 2 * [dict get $rules gate_to_diffcont]}]
set strip_end [expr {[dict get $rules diff_surround] + [dict get $rules contact_size] / 2.0}]
set pad_ext [expr {[dict get $rules gate_to_polycont] + [dict get $rules poly_surround] + [dict get $rules contact_size] / 2.0}]
set poly_ext [dict get $rules gate_extension]
set tap_x [expr {[dict get $rules diff_spacing] + $strip_end}]
set tap_y [expr {[dict get $rules diff_gate_space] + $strip_end}]
set res_ring_x 0.56    ;# rppd body edge to its ring centre line
set res_ring_y 0.99    ;# rppd body end to its ring centre line
set res_pad_y 0.24     ;# rppd body end to its contact centre
set ring_gap 1.0       ;# between ring centre lines of neighbouring devices
set plate_margin 0.6   ;# cap_cmim bottom plate beyond the MIM
set top_inset 0.8      ;# cap_cmim top plate inside the bottom plate edge
set ch_gap 2.0         ;# extra room under Cc2, which keeps XCH's plates off s1 and g2
set cf_gap 3.0         ;# Cc2 to the top-row Cf unit, which keeps the r2m plate off the s1 plate
set well_surround [dict get $rules sub_surround]
set well_edge [expr {$strip_end + $well_surround}]

set finger [snap [expr {$m1_w / $m1_nf}]]
if {abs($m3_w / $m3_nf - $finger) > 0.01 || $m1_nf % 2} {
    error "M1 and M3 share a diffusion row, so they need equal fingers and an even count in M1"
}
if {$m2_nf % 2} {
    error "M2 needs an even finger count, with vss on both outer strips"
}
set m2_finger [snap [expr {$m2_w / $m2_nf}]]

set rb1_units [expr {int(ceil($rb1_l / $segment_max))}]
set rb1_seg [snap [expr {$rb1_l / $rb1_units}]]
set rb2_units [expr {int(ceil($rb2_l / $segment_max))}]
set rb2_seg [snap [expr {$rb2_l / $rb2_units}]]
set rc_units [expr {int(ceil($rc_l / $segment_max))}]
set rc_seg [snap [expr {$rc_l / $rc_units}]]
if {$rc_units % 2} {
    error "XRC stands in two equal rows, so it needs an even segment count"
}
set rc_cols [expr {$rc_units / 2}]

# Cc2 is split into equal square units in parallel when a side is over the generator limit.
proc cap_units {w l limit} {
    if {$w <= $limit && $l <= $limit} { return [list 1 $w $l] }
    set count [expr {int(ceil($w * $l / ($limit * $limit)))}]
    set side [snap [expr {sqrt($w * $l / $count)}]]
    list $count $side $side
}
lassign [cap_units $cc1_w $cc1_l $cap_side_max] cc1_n cc1_uw cc1_ul
lassign [cap_units $cc2_w $cc2_l $cap_side_max] cc2_n cc2_uw cc2_ul

# Units sit in a row, with both plates joined across each gap. Returns the right edge.
proc place_cap {name left bottom count w l} {
    global plate_margin
    set width [expr {$w + 2 * $plate_margin}]
    set middle [expr {$bottom + ($l + 2 * $plate_margin) / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$left + $k * ($width + $plate_margin)}]
        place ${name}_$k cap_cmim $x $bottom w $w l $l
        if {$k == 0} { continue }
        set gap [expr {$x - $plate_margin / 2.0}]
        rect m5 [expr {$gap - 1.0}] [expr {$middle - 2.0}] [expr {$gap + 1.0}] [expr {$middle + 2.0}]
        rect m6 [expr {$gap - 2.0}] [expr {$middle - 2.0}] [expr {$gap + 2.0}] [expr {$middle + 2.0}]
    }
    expr {$left + $count * $width + ($count - 1) * $plate_margin}
}

# BOTTOM ROW
# Ring centre lines sit on y = 0, and the M1/M3 ring starts at x = 0.
set nf_13 [expr {$m1_nf + $m3_nf}]
set diff_bottom [expr {$tap_y + $pad_ext}]
set diff_top [expr {$diff_bottom + $finger}]
set yc13 [expr {$diff_bottom + $finger / 2.0}]
set ring13_w [expr {$nf_13 * $pitch + 2 * $strip_end + 2 * $tap_x}]
set ring13_h [expr {$finger + 2 * $pad_ext + 2 * $tap_y}]
proc col13 {k} {
    global tap_x strip_end pitch
    expr {$tap_x + $strip_end + $k * $pitch}
}

set rlb_left [expr {$ring13_w + $ring_gap}]
set rlb_x [expr {$rlb_left + $rlb_w / 2.0 + $res_ring_x}]
set m2_left [expr {$rlb_x + $rlb_w / 2.0 + $res_ring_x + $ring_gap}]
set ring2_w [expr {$m2_nf * $pitch + 2 * $strip_end + 2 * $tap_x}]
set m2_diff_bottom 0.5   ;# keeps the ring's pSD 0.3 um off the gates (pSD.j)
set m2_diff_top [expr {$m2_diff_bottom + $m2_finger}]
set ring2_h [expr {$m2_diff_top + $pad_ext + $tap_y}]
proc col2 {k} {
    global m2_left tap_x strip_end pitch
    expr {$m2_left + $tap_x + $strip_end + $k * $pitch}
}
set r2_left [expr {$m2_left + $ring2_w + $ring_gap}]
set r2_x [expr {$r2_left + $r2_w / 2.0 + $res_ring_x}]
set row_right [expr {$r2_x + $r2_w / 2.0 + $res_ring_x}]

# Cascode sink and supply resistors, right of R2
set mc_pitch [expr {$mc_l + 2 * [dict get $rules gate_to_diffcont]}]
set mc_left [expr {$row_right + $ring_gap}]
set ring_mc_w [expr {$mc_pitch + 2 * $strip_end + 2 * $tap_x}]
set ring_mc_h [expr {$mc_w + 2 * $pad_ext + 2 * $tap_y}]
set mc_source_x [expr {$mc_left + $tap_x + $strip_end}]
set mc_drain_x [expr {$mc_source_x + $mc_pitch}]
set mc_gate_x [expr {($mc_source_x + $mc_drain_x) / 2.0}]
set mc_diff_top [expr {$diff_bottom + $mc_w}]
# XMC's drain rises to Metal3 in a gap one XRC segment wide after XMC.
set slot_x [expr {$mc_left + $ring_mc_w + $ring_gap + $rc_w / 2.0 + $res_ring_x}]
set rla_left [expr {$slot_x + $rc_w / 2.0 + $res_ring_x + $ring_gap}]
set rla_x [expr {$rla_left + $rla_w / 2.0 + $res_ring_x}]
set rf_left [expr {$rla_x + $rla_w / 2.0 + $res_ring_x + $ring_gap}]
set rf_x [expr {$rf_left + $rf_w / 2.0 + $res_ring_x}]
set sink_right [expr {$rf_x + $rf_w / 2.0 + $res_ring_x}]

# rppd contacts, with the ring on y = 0
set pad_low [expr {$res_ring_y - $res_pad_y}]
set rlb_pad_high [expr {$pad_low + $rlb_l + 2 * $res_pad_y}]
set r2_pad_high [expr {$pad_low + $r2_l + 2 * $res_pad_y}]
set rla_pad_high [expr {$pad_low + $rla_l + 2 * $res_pad_y}]
set rf_pad_high [expr {$pad_low + $rf_l + 2 * $res_pad_y}]

# DEVICES
# M1 takes its gate contacts on top and M3 on the bottom, so the two gate straps never
# meet. M3 overlaps M1 by one strip, which makes M1's last drain and M3's first source
# one x diffusion.
# Neither device gets Metal2 on its strips, since full Metal1 and Metal2 strips side by side
# put about 2 fF per finger between d1, x and s1. Only the s1 strips keep full contacts,
# which keeps the input free of diffusion resistance. Every x and d1 strip is cut back to one
# contact at its strap once both devices are flattened.
place xm1 sg13_lv_nmos $tap_x [expr {$diff_bottom - $poly_ext}] \
    w $finger l $gate_l nf $m1_nf guard 0 topc 1 botc 0 conn_gates 1 viadrn 0 viasrc 0
flatten -doinplace xm1
place xm3 sg13_lv_nmos [expr {$tap_x + $m1_nf * $pitch}] [expr {$diff_bottom - $pad_ext}] \
    w $finger l $gate_l nf $m3_nf guard 0 topc 0 botc 1 conn_gates 1 viadrn 0 viasrc 0
flatten -doinplace xm3
box values 0um 0um ${ring13_w}um ${ring13_h}um
sg13g2::subconn_guard_draw

place xrlb rppd $rlb_left 0 w $rlb_w l $rlb_l bar 0
# M2's even strips are its sources, tied to the ring on Metal1 without vias. The
# generator's own ring comes within 0.22 um of the gates where there is no gate contact,
# so M2 gets a ring drawn here.
# Its odd strips (boost) are contacted by a single contact at mid-finger, because full-length
# drain Metal1 beside the vss strips put about 14 fF on boost, and even the generator's
# shortest stub about 3 fF. The contacts add a few ohms in series with the drain. The vss
# strips get their full contacts back once M2 is flattened.
set contact_size [dict get $rules contact_size]
set diff_surround [dict get $rules diff_surround]
place xm2 sg13_lv_nmos [expr {$m2_left + $tap_x}] [expr {$m2_diff_bottom - $poly_ext}] \
    w $m2_finger l $gate_l nf $m2_nf guard 0 topc 1 botc 0 conn_gates 1 viadrn 0 viasrc 0 diffcov 20
flatten -doinplace xm2
for {set k 0} {$k <= $m2_nf} {incr k 2} {
    set x [col2 $k]
    rect ndiffc [expr {$x - $contact_size / 2.0}] [expr {$m2_diff_bottom + $diff_surround}] \
        [expr {$x + $contact_size / 2.0}] [expr {$m2_diff_top - $diff_surround}]
    rect m1 [expr {$x - 0.13}] [expr {$m2_diff_bottom + $diff_surround}] [expr {$x + 0.13}] [expr {$m2_diff_top - $diff_surround}]
}
set y_b [expr {$m2_diff_bottom + $m2_finger / 2.0}]
for {set k 1} {$k < $m2_nf} {incr k 2} {
    one_contact [col2 $k] $y_b $m2_diff_bottom $m2_diff_top
}
box values ${m2_left}um 0um [expr {$m2_left + $ring2_w}]um ${ring2_h}um
sg13g2::subconn_guard_draw
place xr2 rppd $r2_left 0 w $r2_w l $r2_l bar 0

# A bottom gate contact would sit on XMC's source tie and drain strap, so it has one on top only.
place xmc sg13_lv_nmos [expr {$mc_left + $tap_x}] [expr {$diff_bottom - $poly_ext}] \
    w $mc_w l $mc_l nf 1 guard 0 topc 1 botc 0
box values ${mc_left}um 0um [expr {$mc_left + $ring_mc_w}]um ${ring_mc_h}um
sg13g2::subconn_guard_draw
place xrla rppd $rla_left 0 w $rla_w l $rla_l bar 0
place xrf rppd $rf_left 0 w $rf_w l $rf_l bar 0

# HIGH-MODE R2
# XR2H stands on R2, moved right until its ring clears the boost riser by 0.3 um, so that only
# its lower head touches boost. XSRH sits right of it with its gate contacts at the bottom,
# in an n-well of its own whose ring is tied to its sources. Its middle strip, the one drain
# shared by both fingers, takes r2h, which keeps the junction behind XR2H small.
set ring_half 0.15     ;# half the width of a guard ring
set r2h_bottom [expr {$r2_l + 2 * $res_ring_y + $ring_gap}]
set r2h_x [expr {$r2_x + 0.2 + 0.3 + $ring_half + $res_ring_x + $r2h_w / 2.0}]
place xr2h rppd [expr {$r2h_x - $r2h_w / 2.0 - $res_ring_x}] $r2h_bottom w $r2h_w l $r2h_l bar 0
set r2h_pad_low [expr {$r2h_bottom + $pad_low}]
set r2h_pad_high [expr {$r2h_pad_low + $r2h_l + 2 * $res_pad_y}]

set srh_finger [snap [expr {$srh_w / $srh_nf}]]
set srh_lift 0.5   ;# keeps the ring's nSD 0.3 um off the gate ends (pSD.i)
set ring_srh_w [expr {$srh_nf * $pitch + 2 * $strip_end + 2 * $tap_x}]
set ring_srh_h [expr {$tap_y + $pad_ext + $srh_finger + $srh_lift}]
set srh_left [expr {$r2h_x + $r2h_w / 2.0 + $res_ring_x + $ring_half + 0.8 + $well_edge}]   ;# well 0.8 um off XR2H's ring
set srh_bottom [expr {$r2h_pad_high - 0.6 - $ring_srh_h}]   ;# ring top 0.6 um under the r2h strap
set srh_diff_bottom [expr {$srh_bottom + $tap_y + $pad_ext}]
set srh_source_x [expr {$srh_left + $tap_x + $strip_end}]
set srh_drain_x [expr {$srh_source_x + $pitch}]
place xsrh sg13_lv_pmos [expr {$srh_left + $tap_x - $well_surround}] [expr {$srh_diff_bottom - $pad_ext}] \
    w $srh_finger l $gate_l nf $srh_nf guard 0 topc 0 botc 1 conn_gates 1 viadrn 0
well_ring $srh_left $srh_bottom $ring_srh_w $ring_srh_h
set y_srh_tie [expr {$srh_diff_bottom + 0.4}]
rect m1 $srh_left [expr {$y_srh_tie - 0.2}] $srh_source_x [expr {$y_srh_tie + 0.2}]
rect m1 [expr {$srh_source_x + $srh_nf * $pitch}] [expr {$y_srh_tie - 0.2}] [expr {$srh_left + $ring_srh_w}] [expr {$y_srh_tie + 0.2}]

# TOP ROW
# Cc1 stands over M1 and M2, so that g1 and boost each rise a few microns straight into
# their plates. s1 takes the long way to Cc2 instead, since its wiring costs far less gain.
set row_top [expr {max($ring13_h, $ring2_h, $rlb_l + 2 * $res_ring_y, $r2_l + 2 * $res_ring_y)}]
set y_g2 [expr {$row_top + 1.2}]
set y_s1_line [expr {$y_g2 + 1.4}]
set y_boost [expr {$y_s1_line + 1.4}]
set y_g1 $y_boost
set y_vb1 [expr {$y_boost + 0.7}]
set y_cap [expr {$y_boost + 1.8}]

# Cc1 has its top plate on boost and its bottom plate on g1, where the plate load only
# trims the Cc1 to Cgs1 divider and stays off the boost pole.
set x_s1 -1.6
set cap_left [expr {$x_s1 - 0.82 - $top_inset}]
set cc1_left $cap_left
set cc1_right [place_cap xcc1 $cc1_left $y_cap $cc1_n $cc1_uw $cc1_ul]

set res_ring_w [expr {$rb2_w + 2 * $res_ring_x}]
set rb1_left [expr {$cc1_right + 2.0}]
set rb1_x {}
set rb2_x {}
for {set k 0} {$k < $rb1_units} {incr k} {
    set left [expr {$rb1_left + $k * ($res_ring_w + $ring_gap)}]
    place xrb1_$k rppd $left $y_cap w $rb1_w l $rb1_seg bar 0
    lappend rb1_x [expr {$left + $res_ring_w / 2.0}]
}
set rb2_left [expr {$rb1_left + $rb1_units * ($res_ring_w + $ring_gap)}]
for {set k 0} {$k < $rb2_units} {incr k} {
    set left [expr {$rb2_left + $k * ($res_ring_w + $ring_gap)}]
    place xrb2_$k rppd $left $y_cap w $rb2_w l $rb2_seg bar 0
    lappend rb2_x [expr {$left + $res_ring_w / 2.0}]
}
set rb_right [expr {$rb2_left + $rb2_units * ($res_ring_w + $ring_gap) - $ring_gap}]

# Cc2 has its top plate on s1 and its bottom plate on g2. The bottom plate's substrate
# capacitance then sits beside Cgs2 in the Cc2 divider instead of on the input match.
set cc2_left [expr {$rb_right + 2.0}]
set cc2_right [place_cap xcc2 $cc2_left $y_cap $cc2_n $cc2_uw $cc2_ul]
set x_g2 [expr {$cc2_left + 2.0}]
set x_s1_cap [expr {$x_g2 + 4.0}]
set cf_top_left [expr {$cc2_right + $cf_gap}]
place xcf_[expr {$cf_units - 1}] cap_cmim $cf_top_left $y_cap w $unit_side l $unit_side

# CHANNEL
# Lines from the row to the MIM block, on Metal3 below the vss line
set y_vcas -1.0
set y_rlm -1.8
set y_r2m -2.6
# XCH sits under Cc2 left of the r2m strap, and the MIM block moves down to make room for it.
set ch_size [expr {$ch_side + 2 * $plate_margin}]
set ch_top [expr {$y_cap - $plate_margin - $ch_gap}]
set ch_bottom [expr {$ch_top - $ch_size}]
set grid_top [expr {min($y_r2m - 1.0, $ch_bottom - $plate_margin)}]

# MIM BLOCK
# Four units across from the cap row's left edge, under the row. XCC takes the corner under
# M3's gate, and the last Cf unit sits beside Cc2 in the top row.
set grid_left $cap_left
set unit_size [expr {$unit_side + 2 * $plate_margin}]
set unit_pitch [expr {$unit_size + $plate_margin}]
set block {
    {vcas rlm rlm r2m}
    {rlm rlm r2m r2m}
    {rlm r2m r2m r2m}
}
array set unit_prefix {vcas xcc rlm xcl r2m xcf}
array set unit_count {vcas 0 rlm 0 r2m 0}
proc unit_left {col} {
    global grid_left unit_pitch
    expr {$grid_left + $col * $unit_pitch}
}
proc unit_top {row} {
    global grid_top unit_pitch
    expr {$grid_top - $row * $unit_pitch}
}
set rows [llength $block]
set cols [llength [lindex $block 0]]
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        set net [lindex $block $row $col]
        set name $unit_prefix($net)
        if {$net ne "vcas"} { append name _$unit_count($net) }
        incr unit_count($net)
        place $name cap_cmim [unit_left $col] [expr {[unit_top $row] - $unit_size}] w $unit_side l $unit_side
    }
}
if {$unit_count(vcas) != 1 || $unit_count(rlm) != $cl_units || $unit_count(r2m) != $cf_units - 1} {
    error "the MIM block must hold XCC, every Cl unit and all Cf units but the top-row one"
}

# Bottom plates are joined across every gap, top plates only between units of one net.
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        set net [lindex $block $row $col]
        set x_mid [expr {[unit_left $col] + $unit_size / 2.0}]
        set y_mid [expr {[unit_top $row] - $unit_size / 2.0}]
        if {$col + 1 < $cols} {
            set gap [expr {[unit_left [expr {$col + 1}]] - $plate_margin / 2.0}]
            rect m5 [expr {$gap - 1.0}] [expr {$y_mid - 2.0}] [expr {$gap + 1.0}] [expr {$y_mid + 2.0}]
            if {[lindex $block $row [expr {$col + 1}]] eq $net} {
                rect m6 [expr {$gap - 2.0}] [expr {$y_mid - 2.0}] [expr {$gap + 2.0}] [expr {$y_mid + 2.0}]
            }
        }
        if {$row + 1 < $rows} {
            set gap [expr {[unit_top [expr {$row + 1}]] + $plate_margin / 2.0}]
            rect m5 [expr {$x_mid - 2.0}] [expr {$gap - 1.0}] [expr {$x_mid + 2.0}] [expr {$gap + 1.0}]
            if {[lindex $block [expr {$row + 1}] $col] eq $net} {
                rect m6 [expr {$x_mid - 2.0}] [expr {$gap - 2.0}] [expr {$x_mid + 2.0}] [expr {$gap + 2.0}]
            }
        }
    }
}

# The top-row Cf unit reaches the one below it with a strap for each plate, clear of the row.
set strap_low [expr {max($cf_top_left, [unit_left [expr {$cols - 1}]])}]
set strap_high [expr {min($cf_top_left, [unit_left [expr {$cols - 1}]]) + $unit_size}]
set x_r2m [expr {($strap_low + $strap_high) / 2.0}]
rect m5 [expr {$strap_low + 0.5}] [expr {$grid_top - 1.0}] [expr {$strap_low + 4.0}] [expr {$y_cap + 1.0}]
rect m6 [expr {$x_r2m - 4.0}] [expr {$grid_top - $top_inset - 1.0}] [expr {$x_r2m + 4.0}] [expr {$y_cap + $top_inset + 1.0}]

# XCH's bottom plate joins the vss strap beside it.
set ch_right [expr {$strap_low + 0.5 - $plate_margin}]
set ch_left [expr {$ch_right - $ch_size}]
set ch_middle [expr {$ch_bottom + $ch_size / 2.0}]
place xch cap_cmim $ch_left $ch_bottom w $ch_side l $ch_side
rect m5 [expr {$ch_right - 1.0}] [expr {$ch_middle - 2.0}] [expr {$strap_low + 1.5}] [expr {$ch_middle + 2.0}]

# CASCODE GATE
# XPL sits above the supply line right of the vss riser, in an n-well of its own whose ring
# is tied to its source.
set y_vdd [expr {$rf_pad_high + 0.8}]
set x_vb1 [expr {$sink_right + 7.3}]   ;# XPL centre, clear of the vss riser
set pl_pitch [expr {$pl_l + 2 * [dict get $rules gate_to_diffcont]}]
set ring_pl_w [expr {$pl_pitch + 2 * $strip_end + 2 * $tap_x}]
set pl_diff_lift 0.5   ;# keeps the ring's nSD 0.3 um off the gate ends (pSD.i)
set ring_pl_h [expr {$pl_diff_lift + $pl_w + $pad_ext + $tap_y}]
set pl_left [expr {$x_vb1 - $ring_pl_w / 2.0}]
set pl_bottom [expr {$y_vdd + 1.0}]
set pl_source_x [expr {$pl_left + $tap_x + $strip_end}]
set pl_drain_x [expr {$pl_source_x + $pl_pitch}]
set pl_diff_bottom [expr {$pl_bottom + $pl_diff_lift}]
set pl_gate_y [expr {$pl_diff_bottom + $pl_w + [dict get $rules gate_to_polycont]}]
set y_pl_gate [expr {$pl_bottom + $ring_pl_h + 0.5}]
# Without a ring the PMOS drawing starts at its own well edge.
place xpl sg13_lv_pmos [expr {$pl_left + $tap_x - $well_surround}] [expr {$pl_diff_bottom - $well_surround}] \
    w $pl_w l $pl_l nf 1 guard 0 topc 1 botc 0
well_ring $pl_left $pl_bottom $ring_pl_w $ring_pl_h
rect m1 $pl_left [expr {$pl_diff_bottom + 0.8}] $pl_source_x [expr {$pl_diff_bottom + 1.2}]

# XRC runs in two rows right of the MIM block, the upper one left to right and the lower
# one back, with a jumper between the rows at the far end.
set rc_left [expr {[unit_left $cols] - $plate_margin + $ring_gap / 2.0}]
set rc_h [expr {$rc_seg + 2 * $res_ring_y}]
set rc_upper [expr {$y_cap - $ring_gap - $rc_h}]
set rc_lower [expr {$rc_upper - $ring_gap - $rc_h}]
set rc_x {}
for {set k 0} {$k < $rc_cols} {incr k} {
    set left [expr {$rc_left + $k * ($res_ring_w + $ring_gap)}]
    place xrc_$k rppd $left $rc_upper w $rc_w l $rc_seg bar 0
    place xrc_[expr {$rc_units - 1 - $k}] rppd $left $rc_lower w $rc_w l $rc_seg bar 0
    lappend rc_x [expr {$left + $res_ring_w / 2.0}]
}

# VSS
# One Metal1 line joins the bottom of every ring.
set x_vss [expr {$sink_right + 1.5}]
hwire m1 0 0 $x_vss 0.16
for {set k 0} {$k <= $m2_nf} {incr k 2} {
    rect m1 [expr {[col2 $k] - 0.13}] 0 [expr {[col2 $k] + 0.13}] [expr {$m2_diff_bottom + 0.2}]
}
rect m1 [expr {$mc_source_x - 0.13}] 0 [expr {$mc_source_x + 0.13}] [expr {$diff_bottom + 0.2}]

# The MIM bottom plates come up to the vss line beside the row.
vwire m1 $x_vss 0 $y_rlm
stack $x_vss $y_rlm {via1 via2 via3 via4}
vwire m5 $x_vss $y_rlm [expr {$grid_top - 1.0}] 1.0

# X, S1 AND D1 STRAPS
# s1 and x are joined on Metal2 low in the row, and d1 leaves on Metal3 level with RLB's head.
set y_s1 [expr {$diff_bottom + 0.8}]
set y_x [expr {$y_s1 + 1.2}]
set y_d1 [expr {min($rlb_pad_high, $diff_top - 0.6)}]
for {set k 0} {$k <= $nf_13} {incr k} {
    set net [expr {$k % 2 == 0 ? "x" : ($k < $m1_nf ? "s1" : "d1")}]
    if {$net ne "s1"} { one_contact [col13 $k] [set y_$net] $diff_bottom $diff_top }
    set x [col13 $k]
    set y [set y_$net]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$net eq "d1"} { via via2 $x $y }
}
hwire m2 $y_x [col13 0] [col13 [expr {$nf_13 - 1}]]
hwire m2 $y_s1 $x_s1 [col13 [expr {$m1_nf - 1}]]
hwire m3 $y_d1 [col13 [expr {$m1_nf + 1}]] $rlb_x
vwire m3 $rlb_x $y_d1 $rlb_pad_high
via via2 $rlb_x $rlb_pad_high
rect m2 [expr {$rlb_x - 0.4}] [expr {$rlb_pad_high - 0.2}] [expr {$rlb_x + 0.4}] [expr {$rlb_pad_high + 0.2}]

# S1 TO CC2 TOP PLATE
# s1 runs on Metal4 under the cap row to Cc2, clear of the g1 and boost risers.
stack $x_s1 $y_s1 {via2 via3}
vwire m4 $x_s1 $y_s1 $y_s1_line
hwire m4 $y_s1_line $x_s1 $x_s1_cap
via via4 $x_s1_cap $y_s1_line
via via5 $x_s1_cap [expr {$y_s1_line + 0.6}]
vwire m6 $x_s1_cap [expr {$y_s1_line + 0.6}] [expr {$y_cap + $top_inset + 1.0}] 1.64

# VCAS
# M3's gate strap drops straight onto XCC's top plate, and the channel line runs on under
# XPL's source to the end of XRC.
set m3_gate_x [expr {([col13 $m1_nf] + [col13 $nf_13]) / 2.0}]
vwire m2 $m3_gate_x [expr {$diff_bottom - 0.27}] $y_vcas
stack $m3_gate_x $y_vcas {via2 via3 via4}
via via5 $m3_gate_x [expr {$y_vcas + 0.6}]
vwire m6 $m3_gate_x [expr {$y_vcas + 0.6}] [expr {$grid_top - $top_inset - 1.0}] 1.64
hwire m3 $y_vcas $m3_gate_x [lindex $rc_x 0]
vwire m2 $pl_source_x $y_vcas [expr {$pl_diff_bottom + 0.2}]
via via2 $pl_source_x $y_vcas

# XRC
# Segments are joined at alternate ends. vdd lands on the first head of the upper row, the
# jumper joins the far heads of both rows, and vcas leaves from the last head.
set rc_pad_low {}
set rc_pad_high {}
foreach bottom [list $rc_upper $rc_lower] {
    lappend rc_pad_low [expr {$bottom + $pad_low}]
    lappend rc_pad_high [expr {$bottom + $pad_low + $rc_seg + 2 * $res_pad_y}]
}
foreach low $rc_pad_low high $rc_pad_high {
    for {set k 0} {$k < $rc_cols} {incr k} {
        foreach y [list $low $high] {
            rect m2 [expr {[lindex $rc_x $k] - 0.18}] [expr {$y - 0.3}] [expr {[lindex $rc_x $k] + 0.18}] [expr {$y + 0.3}]
        }
        if {$k == 0} { continue }
        set y [expr {$k % 2 == 1 ? $low : $high}]
        hwire m2 $y [lindex $rc_x [expr {$k - 1}]] [lindex $rc_x $k]
    }
}
set x_rc_end [lindex $rc_x end]
vwire m3 $x_rc_end [lindex $rc_pad_high 0] [lindex $rc_pad_high 1]
via via2 $x_rc_end [lindex $rc_pad_high 0]
via via2 $x_rc_end [lindex $rc_pad_high 1]
vwire m3 [lindex $rc_x 0] $y_vcas [lindex $rc_pad_high 1]
via via2 [lindex $rc_x 0] [lindex $rc_pad_high 1]

# RLM
set x_rlm [expr {($slot_x + $rla_x) / 2.0}]
vwire m2 $rlb_x $pad_low $y_rlm 0.6
via via2 $rlb_x $y_rlm
vwire m2 $rla_x $pad_low $y_rlm
via via2 $rla_x $y_rlm
hwire m3 $y_rlm $rlb_x $rla_x
stack $x_rlm $y_rlm {via3 via4}
via via5 $x_rlm [expr {$y_rlm + 0.6}]
vwire m6 $x_rlm [expr {$y_rlm + 0.6}] [expr {$grid_top - $top_inset - 1.0}] 1.64

# R2M
# The stack lands on the strap to the top-row Cf unit.
vwire m2 $r2_x $pad_low $y_r2m 0.6
via via2 $r2_x $y_r2m
vwire m2 $rf_x $pad_low $y_r2m
via via2 $rf_x $y_r2m
hwire m3 $y_r2m $r2_x $x_r2m
stack $x_r2m $y_r2m {via3 via4}
via via5 $x_r2m [expr {$y_r2m + 0.6}]

# VDD
foreach x [list $rla_x $rf_x] pad [list $rla_pad_high $rf_pad_high] {
    vwire m2 $x $pad $y_vdd
    via via2 $x $y_vdd
}
hwire m3 $y_vdd $rla_x [lindex $rc_x 0] 0.4
vwire m3 [lindex $rc_x 0] $y_vdd [lindex $rc_pad_high 0]
via via2 [lindex $rc_x 0] [lindex $rc_pad_high 0]

# NMC
# The line runs between RLA's contacts, clear of every stub.
set y_nmc [expr {($pad_low + $rla_pad_high) / 2.0}]
hwire m2 $pad_low $mc_drain_x $slot_x
vwire m2 $slot_x $pad_low $y_nmc
via via2 $slot_x $y_nmc
hwire m3 $y_nmc $slot_x $pl_drain_x
via via2 $pl_drain_x $y_nmc
vwire m2 $pl_drain_x $y_nmc [expr {$pl_diff_bottom + 0.2}]

# VTAIL
# The gate pad grows upwards to the Metal2 minimum area, clear of the drain strip beside it.
rect m2 [expr {$mc_gate_x - 0.14}] [expr {$mc_diff_top + 0.075}] [expr {$mc_gate_x + 0.14}] [expr {$mc_diff_top + 0.65}]

# BOOST
# boost rises from R2's head straight into Cc1's top plate.
# The drain vias get no Metal1 pad of their own, which keeps the stubs narrow.
for {set k 1} {$k < $m2_nf} {incr k 2} {
    set x [col2 $k]
    rect via1 [expr {$x - 0.1}] [expr {$y_b - 0.1}] [expr {$x + 0.1}] [expr {$y_b + 0.1}]
    via via2 $x $y_b
}
hwire m3 $y_b [col2 1] $r2_x
vwire m3 $r2_x $y_b $r2_pad_high
via via2 $r2_x $r2_pad_high
vwire m2 $r2_x $r2_pad_high $y_boost 0.4
stack $r2_x $y_boost {via2 via3 via4}
via via5 $r2_x [expr {$y_boost + 0.6}]
vwire m6 $r2_x [expr {$y_boost + 0.6}] [expr {$y_cap + $top_inset + 1.0}] 1.64

# R2H
hwire m2 $r2h_pad_low $r2_x $r2h_x 0.37
vwire m2 $srh_drain_x [expr {$srh_diff_bottom + $srh_finger - 0.3}] $r2h_pad_high
hwire m2 $r2h_pad_high $r2h_x $srh_drain_x 0.37

# R2M TO XSRH
# r2m comes up from the channel between R2 and XMC onto XSRH's ring.
set x_r2m_gap [expr {($row_right + $mc_left) / 2.0}]
via via2 $x_r2m_gap $y_r2m
vwire m2 $x_r2m_gap $y_r2m $y_srh_tie
hwire m2 $y_srh_tie $x_r2m_gap $srh_left
via via1 $srh_left $y_srh_tie

# MHR
# The gate strap leaves XSRH on the right and runs on Metal3 to XCH, clear of boost.
set y_mhr [expr {$srh_diff_bottom - 0.22}]
set x_mhr_out [expr {$srh_left + $ring_srh_w + 0.6}]
set x_mhr_stack [expr {$ch_left - $plate_margin - 0.5}]
hwire m2 $y_mhr $srh_source_x $x_mhr_out 0.29
via via2 $x_mhr_out $y_mhr
hwire m3 $y_mhr $x_mhr_out $x_mhr_stack
stack $x_mhr_stack $y_mhr {via3 via4}
via via5 $x_mhr_stack [expr {$y_mhr + 0.6}]
hwire m6 [expr {$y_mhr + 0.6}] $x_mhr_stack [expr {$ch_left + $top_inset + 1.0}] 1.64

# G1
# g1 rises from M1's gate strap into Cc1's bottom plate, and Rb1 joins the plate at its far
# upper corner.
set m1_gate_x [col13 [expr {$m1_nf / 2.0}]]
rect m2 [col13 0] [expr {$diff_top + 0.12}] [col13 $m1_nf] [expr {$diff_top + 0.52}]
via via2 $m1_gate_x [expr {$diff_top + 0.32}]
vwire m3 $m1_gate_x [expr {$diff_top + 0.32}] $y_g1
stack $m1_gate_x $y_g1 {via3 via4}
vwire m5 $m1_gate_x $y_g1 [expr {$y_cap + 0.5}] 1.0

# Rb1 segments in series, with both ends at the top
set rb_pad_low [expr {$y_cap + $pad_low}]
set rb1_pad_high [expr {$rb_pad_low + $rb1_seg + 2 * $res_pad_y}]
for {set k 0} {$k < $rb1_units} {incr k} {
    foreach y [list $rb_pad_low $rb1_pad_high] {
        rect m2 [expr {[lindex $rb1_x $k] - 0.18}] [expr {$y - 0.3}] [expr {[lindex $rb1_x $k] + 0.18}] [expr {$y + 0.3}]
    }
    if {$k == 0} { continue }
    set y [expr {($k + $rb1_units) % 2 == 1 ? $rb_pad_low : $rb1_pad_high}]
    hwire m2 $y [lindex $rb1_x [expr {$k - 1}]] [lindex $rb1_x $k]
}
set rb1_start [expr {$rb1_units % 2 == 0 ? $rb1_pad_high : $rb_pad_low}]
set x_g1_top [expr {$cc1_right + 1.0}]
hwire m2 $rb1_pad_high [lindex $rb1_x 0] $x_g1_top
stack $x_g1_top $rb1_pad_high {via2 via3 via4}
hwire m5 $rb1_pad_high $x_g1_top [expr {$cc1_right - 0.3}] 1.0

# VB1
# vb1 drops from Rb1's head over its own segment and runs under Cc2 to XPL's gate.
set x_rb1_head [lindex $rb1_x end]
rect m2 [expr {$x_vb1 - 0.14}] [expr {$pl_gate_y - 0.1}] [expr {$x_vb1 + 0.14}] $y_pl_gate
via via2 $x_vb1 $y_pl_gate
vwire m3 $x_vb1 $y_pl_gate $y_vb1
hwire m3 $y_vb1 $x_rb1_head $x_vb1
vwire m3 $x_rb1_head $y_vb1 $rb1_start
via via2 $x_rb1_head $rb1_start

# G2
set m2_gate_x [col2 [expr {$m2_nf / 2.0}]]
rect m2 [col2 0] [expr {$m2_diff_top + 0.12}] [col2 $m2_nf] [expr {$m2_diff_top + 0.52}]
via via2 $m2_gate_x [expr {$m2_diff_top + 0.32}]
vwire m3 $m2_gate_x [expr {$m2_diff_top + 0.32}] $y_g2
set rb2_pad_high [expr {$rb_pad_low + $rb2_seg + 2 * $res_pad_y}]
hwire m3 $y_g2 $m2_gate_x $x_g2
stack $x_g2 $y_g2 {via3 via4}
vwire m5 $x_g2 $y_g2 [expr {$y_cap + 0.5}] 1.0
for {set k 0} {$k < $rb2_units} {incr k} {
    foreach y [list $rb_pad_low $rb2_pad_high] {
        rect m2 [expr {[lindex $rb2_x $k] - 0.18}] [expr {$y - 0.3}] [expr {[lindex $rb2_x $k] + 0.18}] [expr {$y + 0.3}]
    }
    if {$k == 0} { continue }
    set y [expr {($k + $rb2_units) % 2 == 1 ? $rb2_pad_high : $rb_pad_low}]
    hwire m2 $y [lindex $rb2_x [expr {$k - 1}]] [lindex $rb2_x $k]
}
vwire m2 [lindex $rb2_x end] $rb_pad_low $y_g2
via via2 [lindex $rb2_x end] $y_g2
set rb2_start [expr {$rb2_units % 2 == 1 ? $rb2_pad_high : $rb_pad_low}]

# EXTBLOCK
# Magic writes no EXTBlock (111/0) for rppd, so each resistor gets a mask hint.
set hints {}
proc res_hint {x bottom w l} {
    global hints res_ring_y
    set y0 [expr {$bottom + $res_ring_y - 0.43 - 0.18}]
    set y1 [expr {$bottom + $res_ring_y + $l + 0.43 + 0.18}]
    lappend hints [expr {$x - $w / 2.0 - 0.18}] $y0 [expr {$x + $w / 2.0 + 0.18}] $y1
}
res_hint $rlb_x 0 $rlb_w $rlb_l
res_hint $r2_x 0 $r2_w $r2_l
res_hint $r2h_x $r2h_bottom $r2h_w $r2h_l
res_hint $rla_x 0 $rla_w $rla_l
res_hint $rf_x 0 $rf_w $rf_l
foreach x $rb2_x { res_hint $x $y_cap $rb2_w $rb2_seg }
foreach x $rb1_x { res_hint $x $y_cap $rb1_w $rb1_seg }
foreach x $rc_x {
    res_hint $x $rc_upper $rc_w $rc_seg
    res_hint $x $rc_lower $rc_w $rc_seg
}

# NET LABELS
net_label x metal2 [col13 0] $y_x
net_label g1 metal3 $m1_gate_x [expr {$y_g1 - 1.0}]
net_label g2 metal3 [expr {($m2_gate_x + $x_g2) / 2.0}] $y_g2
net_label boost metal2 $r2_x [expr {$y_boost - 1.0}]
net_label vcas metal3 [expr {($m3_gate_x + $rlb_x) / 2.0}] $y_vcas
net_label rlm metal3 [expr {($rlb_x + $r2_x) / 2.0}] $y_rlm
net_label r2h metal2 [expr {($r2h_x + $srh_drain_x) / 2.0}] $r2h_pad_high
net_label r2m metal3 [expr {($rf_x + $x_r2m) / 2.0}] $y_r2m
net_label nmc metal3 [expr {($rf_x + $pl_source_x) / 2.0}] $y_nmc

# PORTS
port_label s1 1 metal2 $x_s1 $y_s1
port_label d1 2 metal3 $rlb_x $y_d1
port_label vb1 3 metal2 $x_rb1_head $rb1_start
port_label vb2 4 metal2 [lindex $rb2_x 0] $rb2_start
port_label vtail 5 metal2 $mc_gate_x [expr {$mc_diff_top + 0.22}]
port_label mhr 6 metal3 [expr {($x_mhr_out + $x_mhr_stack) / 2.0}] $y_mhr
port_label vdd 7 metal3 $rla_x $y_vdd
port_label vss 8 metal1 [expr {$row_right / 2.0}] 0

select top cell
property MASKHINTS_EXTBLOCK $hints
file mkdir build/layout
gds write build/layout/lna_core.gds
quit -noprompt
