# Extracts each coupling MIM alone, so that the substrate capacitance of its two plates can be
# read apart from the wiring. MIM_SIZES holds "name:w:l" items; the netlist goes to MIM_OUT.
drc off
units microns
cellname create mim_plates
load mim_plates

set x 0
foreach item $env(MIM_SIZES) {
    lassign [split $item :] name w l
    box values ${x}um 0um ${x}um 0um
    magic::gencell sg13g2::cap_cmim $name w $w l $l doports 0
    set x [expr {$x + $w + 20}]
}

select top cell
flatten mim_plates_flat
load mim_plates_flat
cd [file dirname $env(MIM_OUT)]
extract all
ext2spice cthresh 0
ext2spice -o $env(MIM_OUT)
quit -noprompt
