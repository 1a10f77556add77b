# Fixed seed so the generated cell names repeat from run to run
random seed 1
load lna_tail -force

set gap 0.30           ;# diffusion gap from each dummy to the main device
set main_width 10.86   ;# twelve 6u/0.5u fingers at a 0.88 um pitch
set dummy_width 1.18   ;# one finger with its two end strips
set pitch 0.88
set left_dummy [expr {-$dummy_width - $gap}]
set right_dummy [expr {$main_width + $gap}]

# DEVICES
# The generator's drain strips (the seven outer and shared ones) become vss, so the
# six inner strips carry s1 and only those get vias to Metal2. Their vias stop short
# of the gate bar to keep the 0.21 um Metal2 space.
box 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos xmt w 6 l 0.5 nf 12 guard 0 topc 1 botc 0 \
    conn_gates 1 viadrn 0 viasrc 90 doports 0

foreach x [list $left_dummy $right_dummy] name {xdl xdr} {
    box $x 0 $x 0
    magic::gencell sg13g2::sg13_lv_nmos $name w 6 l 0.5 nf 1 guard 0 topc 1 botc 0 \
        viagate 0 viasrc 0 viadrn 0 doports 0
}

# SUBSTRATE RING
set left [expr {$left_dummy - 0.60}]
set right [expr {$right_dummy + $dummy_width + 0.60}]
set bottom -0.50
set top 7.05
foreach {x1 y1 x2 y2} [list \
        $left $bottom $right [expr {$bottom + 0.30}] \
        $left [expr {$top - 0.30}] $right $top \
        $left $bottom [expr {$left + 0.30}] $top \
        [expr {$right - 0.30}] $bottom $right $top] {
    box $x1 $y1 $x2 $y2
    paint psd
    paint m1
    box [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    paint psc
}

# VSS STRIPS TO RING
for {set k 0} {$k <= 12} {incr k 2} {
    set x [expr {0.15 + $pitch * $k}]
    box [expr {$x - 0.13}] [expr {$bottom + 0.30}] [expr {$x + 0.13}] 0.30
    paint m1
}

# DUMMY GATES TO VSS
foreach x [list $left_dummy $right_dummy] {
    box [expr {$x + 0.02}] 5.90 [expr {$x + $dummy_width - 0.02}] $top
    paint m1
}

# S1 AND VTAIL
# s1 crosses the strips once on Metal2 and leaves on the left, vtail leaves on the right.
set s1_end [expr {0.15 + $pitch * 11 + 0.10}]
box $left 2.98 $s1_end 3.38
paint m2
box 10.71 6.255 $right 6.545
paint m2

# PORTS
box $left 2.98 [expr {$left + 0.40}] 3.38
label s1 c metal2
select area label
port make 1
box [expr {$right - 0.40}] 6.255 $right 6.545
label vtail c metal2
select area label
port make 2
box $left $bottom [expr {$left + 0.30}] [expr {$bottom + 0.30}]
label vss c metal1
select area label
port make 3

file mkdir build/layout
gds write build/layout/lna_tail.gds
quit -noprompt
