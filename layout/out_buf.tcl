# DEVICE SIZES
# These follow cells/out_buf.spice, in um. MOS widths are per finger.
set mf_w 9.0
set mf_l 0.13
set ms_w 6.0
set ms_l 1.0
set mf_nf 4
set ms_nf 6
set rb3_w 0.5
set rb3_l 48.0
set rb3_units 2
set rd_w 2.0
set rd_l 0.5
set cc3_w 24.5
set cc3_l 18.0
set cd_side 29.0

# Fixed seed so the generated cell names repeat from run to run
random seed 1

# A script error must not leave an older GDS behind for make to find.
file delete -force build/layout/out_buf.gds

drc off
snap internal
units microns
cellname create out_buf
load out_buf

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

array set lower {via1 m1 via2 m2 via3 m3 via4 m4 via5 m5}
array set upper {via1 m2 via2 m3 via3 m4 via4 m5 via5 m6}

# One cut with a 0.29 um pad on each metal. TopVia1 gets a 1 um Metal5 pad and TopMetal1 at
# its 1.64 um minimum width.
proc via {cut x y} {
    global lower upper
    if {$cut eq "via5"} {
        rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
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

# Place a generated device with its centre at (x, y). It is drawn at (x, y) first, since Magic
# refuses a new cell on an exact copy of itself, as a second unit at the origin would be.
proc device {name type x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$args doports 0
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

# The generator's gate strap narrows between contacts, and a via pad on it leaves notches, so fill it out.
proc gate_strap {x y l nf} {
    rect m2 [column $x $l $nf 0] [expr {$y - 0.145}] [column $x $l $nf $nf] [expr {$y + 0.145}]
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

proc net_label {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
}

proc port_label {name index layer x y} {
    net_label $name $layer $x $y
    select area label
    port make $index
    select clear
}

# GENERATOR GEOMETRY
# Offsets from a device centre, in um, as the kit's generators draw these sizes.
set plate_margin 0.6   ;# cap_cmim bottom plate beyond the MIM
set top_inset 0.8      ;# cap_cmim top plate inside the bottom plate edge
set mf_gate [expr {$mf_w / 2.0 + 0.125}]      ;# XMF gate strap, contacts on top only
set mf_edge [expr {($mf_nf * ($mf_l + 0.38) + 0.3) / 2.0}]   ;# XMF diffusion edge
set ms_gate 3.22       ;# XMS gate strap, contacts at both ends
set ms_ring 4.65       ;# XMS ring side, centre line
set ms_ring_out 4.8    ;# XMS ring side, outer edge
set ms_ring_low 3.55   ;# XMS ring bottom, inside its Metal1
set rd_head 0.49       ;# RD contact pad

# FLOORPLAN
# The drain filter units stand side by side at the west, Cc3 at the east with the devices
# under it, and Rb3 beside Cc3. Cc3 keeps 3 um from XCDB, because their top plates face
# each other in 2 um thick TopMetal1 and Cc3's top plate is gf.
set cd_size [expr {$cd_side + 2 * $plate_margin}]
set cc3_width [expr {$cc3_w + 2 * $plate_margin}]
set cc3_height [expr {$cc3_l + 2 * $plate_margin}]
set cda_x [expr {$cd_size / 2.0}]
set cdb_x [expr {$cda_x + $cd_size + $plate_margin}]
set cd_y [expr {$cd_size / 2.0}]
set cc3_left [expr {$cdb_x + $cd_size / 2.0 + 3.0}]
set cc3_x [expr {$cc3_left + $cc3_width / 2.0}]
set cc3_y [expr {$cd_size - $cc3_height / 2.0}]
set cc3_bottom [expr {$cd_size - $cc3_height}]

set y_row 4.5          ;# device centres
set x_rd [expr {$cc3_left + 1.0}]
set x_mf [expr {$cc3_left + 5.9}]
set x_ms [expr {$cc3_left + 13.4}]
set y_dbuf [expr {$y_row + 1.5}]
set y_out [expr {$y_row - 1.5}]
set y_rd [expr {$y_dbuf - $rd_head}]   ;# RD's upper head on the dbuf line

set rb3_pitch 1.2
set rb3_seg [expr {$rb3_l / $rb3_units}]
set rb3_x0 [expr {$cc3_left + $cc3_width + 0.8}]   ;# TopVia1 pad 0.3 um off the d1 plate
set rb3_bottom 4.5     ;# bottom of each body
set rb3_low [expr {$rb3_bottom - 0.24}]
set rb3_high [expr {$rb3_bottom + $rb3_seg + 0.24}]

set ring_left -1.0
set ring_bottom -1.0
set ring_top [expr {$cd_size + 1.0}]
set ring_right [expr {$rb3_x0 + ($rb3_units - 1) * $rb3_pitch + 1.5}]
set edge_bottom [expr {$ring_bottom + 0.15}]
set edge_top [expr {$ring_top - 0.15}]

# CAPACITORS
device xcda cap_cmim $cda_x $cd_y w $cd_side l $cd_side
device xcdb cap_cmim $cdb_x $cd_y w $cd_side l $cd_side
device xcc3 cap_cmim $cc3_x $cc3_y w $cc3_w l $cc3_l

set gap [expr {$cda_x + $cd_size / 2.0 + $plate_margin / 2.0}]
rect m5 [expr {$gap - 1.0}] [expr {$cd_y - 2.0}] [expr {$gap + 1.0}] [expr {$cd_y + 2.0}]
rect m6 [expr {$gap - 2.0}] [expr {$cd_y - 2.0}] [expr {$gap + 2.0}] [expr {$cd_y + 2.0}]

# MOS DEVICES
# XMF takes its gate contacts on top only, towards Cc3, which keeps gf small. It has no ring
# of its own, since a generator ring comes within 0.3 um of the gate ends on the side without
# contacts (pSD.j), and the rings of XMS and of the block tie its body. The strips of both
# devices rise to Metal2 only where they are tapped, which keeps the coupling between
# neighbouring strips off rf_out.
device xmf sg13_lv_nmos $x_mf $y_row w $mf_w l $mf_l nf $mf_nf guard 0 conn_gates 1 topc 1 botc 0 \
    viasrc 0 viadrn 0
device xms sg13_lv_nmos $x_ms $y_row w $ms_w l $ms_l nf $ms_nf guard 1 conn_gates 1 viasrc 0 viadrn 0

# RESISTORS
device xrd rppd $x_rd $y_rd w $rd_w l $rd_l guard 0 bar 0
for {set k 0} {$k < $rb3_units} {incr k} {
    set rb3_x($k) [expr {$rb3_x0 + $k * $rb3_pitch}]
    device xrb3_$k rppd $rb3_x($k) [expr {$rb3_bottom + $rb3_seg / 2.0}] w $rb3_w l $rb3_seg guard 0 bar 0
}
set rb3_last $rb3_x([expr {$rb3_units - 1}])

# SUBSTRATE RING
tap_ring $ring_left $ring_bottom $ring_right $ring_top

# GF
# gf is Cc3's top plate, so that the bottom plate and its substrate capacitance sit on d1. The
# gate strap climbs to TopMetal1 just south of Cc3 and runs straight into the top plate, and
# Rb3's upper head joins the plate's east edge on TopMetal1.
set y_gate_mf [expr {$y_row + $mf_gate}]
set cc3_top_inner [expr {$cc3_bottom + $top_inset}]
gate_strap $x_mf $y_gate_mf $mf_l $mf_nf
stack $x_mf $y_gate_mf {via2 via3 via4 via5}
vwire m6 $x_mf $y_gate_mf [expr {$cc3_top_inner + 1.0}] 1.64

rect m2 [expr {$rb3_x0 - 0.2}] [expr {$rb3_high - 0.185}] [expr {$rb3_x0 + 0.2}] [expr {$rb3_high + 0.185}]
stack $rb3_x0 $rb3_high {via2 via3 via4 via5}
hwire m6 $rb3_high [expr {$cc3_left + $cc3_width - $top_inset - 1.0}] $rb3_x0 1.64

# RB3
# Segments are joined at their lower heads, and vbuf leaves the last upper head northwards.
for {set k 1} {$k < $rb3_units} {incr k} {
    set head [expr {$k % 2 ? $rb3_low : $rb3_high}]
    rect m2 [expr {$rb3_x([expr {$k - 1}]) - 0.18}] [expr {$head - 0.185}] [expr {$rb3_x($k) + 0.18}] [expr {$head + 0.185}]
}
vwire m2 $rb3_last $rb3_high $edge_top

# DBUF
# XMF's drains and RD's upper head share one Metal3 line, which climbs to TopMetal1 west of
# the devices and runs into XCDB's top plate.
set x_dbuf_stack [expr {$cdb_x + $cd_size / 2.0 + 0.9}]
for {set k 1} {$k < $mf_nf} {incr k 2} { stack [column $x_mf $mf_l $mf_nf $k] $y_dbuf {via1 via2} }
via via2 $x_rd $y_dbuf
hwire m3 $y_dbuf $x_dbuf_stack [column $x_mf $mf_l $mf_nf [expr {$mf_nf - 1}]]
stack $x_dbuf_stack $y_dbuf {via3 via4 via5}
hwire m6 $y_dbuf [expr {$cdb_x + $cd_size / 2.0 - $top_inset - 1.2}] $x_dbuf_stack 1.64

# VDD
set y_rd_low [expr {$y_rd - $rd_head}]
vwire m2 $x_rd $y_rd_low $edge_bottom

# RF_OUT
# XMF's sources and XMS's drains share one Metal3 line, which drops to the south edge
# between the two devices.
for {set k 0} {$k <= $mf_nf} {incr k 2} { stack [column $x_mf $mf_l $mf_nf $k] $y_out {via1 via2} }
for {set k 1} {$k < $ms_nf} {incr k 2} { stack [column $x_ms $ms_l $ms_nf $k] $y_out {via1 via2} }
hwire m3 $y_out [column $x_mf $mf_l $mf_nf 0] [column $x_ms $ms_l $ms_nf [expr {$ms_nf - 1}]]
set x_out [expr {($x_mf + $mf_edge + $x_ms - $ms_ring_out) / 2.0}]
vwire m3 $x_out $y_out $edge_bottom

# VSINK
set y_gate_ms [expr {$y_row - $ms_gate}]
gate_strap $x_ms $y_gate_ms $ms_l $ms_nf
vwire m2 $x_ms $y_gate_ms $edge_bottom

# VSS
# XMS's sources join on Metal3 and drop onto the east side of its ring. The last strip meets
# the ring on Metal1 instead, since its Metal2 pad would come closer than 0.21 um to the drop's.
# XMS's ring joins the outer ring, and the filter units' bottom plates come down to the
# ring at its west and south sides.
set x_ms_ring [expr {$x_ms + $ms_ring}]
for {set k 0} {$k < $ms_nf} {incr k 2} { stack [column $x_ms $ms_l $ms_nf $k] $y_dbuf {via1 via2} }
hwire m3 $y_dbuf [column $x_ms $ms_l $ms_nf 0] $x_ms_ring
stack $x_ms_ring $y_dbuf {via1 via2}
rect m1 [column $x_ms $ms_l $ms_nf $ms_nf] [expr {$y_row - 1.0}] $x_ms_ring [expr {$y_row + 1.0}]
foreach x [list [expr {$x_ms - 2.0}] [expr {$x_ms + 2.0}]] {
    rect m1 [expr {$x - 0.2}] [expr {$ring_bottom + 0.1}] [expr {$x + 0.2}] [expr {$y_row - $ms_ring_low}]
}
set x_ring_west [expr {$ring_left + 0.2}]
set y_ring_south [expr {$ring_bottom + 0.2}]
stack $x_ring_west $cd_y {via1 via2 via3 via4}
hwire m5 $cd_y [expr {$x_ring_west + 0.35}] [expr {$cda_x - $cd_size / 2.0 + 0.5}] 1.0
foreach x [list $cda_x $cdb_x] {
    stack $x $y_ring_south {via1 via2 via3 via4}
    vwire m5 $x [expr {$y_ring_south + 0.35}] 0.5 1.0
}

# EXTBLOCK
# Magic writes no EXTBlock (111/0) for rppd, so mask hints cover RD and the Rb3 group.
set hints [list \
    [expr {$x_rd - $rd_w / 2.0 - 0.3}] [expr {$y_rd - $rd_l / 2.0 - 0.73}] \
    [expr {$x_rd + $rd_w / 2.0 + 0.3}] [expr {$y_rd + $rd_l / 2.0 + 0.73}] \
    [expr {$rb3_x0 - $rb3_w / 2.0 - 0.3}] [expr {$rb3_bottom - 0.73}] \
    [expr {$rb3_last + $rb3_w / 2.0 + 0.3}] [expr {$rb3_bottom + $rb3_seg + 0.73}]]

# NET LABELS
net_label gf metal6 $x_mf [expr {($y_gate_mf + $cc3_bottom) / 2.0}]
net_label dbuf metal3 [expr {($x_dbuf_stack + $x_rd) / 2.0}] $y_dbuf

# PORTS
# d1 is taken on Cc3's bottom plate at its north edge, so it has no wire of its own.
port_label d1 1 metal5 $cc3_x [expr {$cd_size - 0.3}]
port_label rf_out 2 metal3 $x_out $edge_bottom
port_label vbuf 3 metal2 $rb3_last $edge_top
port_label vsink 4 metal2 $x_ms $edge_bottom
port_label vdd 5 metal2 $x_rd $edge_bottom
port_label vss 6 metal1 [expr {$cda_x / 2.0}] $edge_bottom

select top cell
property MASKHINTS_EXTBLOCK $hints
file mkdir build/layout
gds write build/layout/out_buf.gds
quit -noprompt
