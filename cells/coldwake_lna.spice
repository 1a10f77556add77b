.subckt coldwake_lna rf_in rf_out en mode_medium mode_high vdd vss

* BLOCKS
xen en mode_medium mode_high vdd vddr vb1 vb2 vtail vbuf vsink mmb mhb mhr vss en_ctrl
xref vddr vb1 vb2 vtail vbuf vsink mmb mhb vss bias_ref
xcore rf_in d1 vb1 vb2 vtail mhr vdd vss lna_core
xtail rf_in vtail vss lna_tail
xbuf d1 rf_out vbuf vsink vdd vss out_buf

* WIRE LOADS
* Every block is drawn, and its extracted netlist carries its own wiring and pins. What stays
* here is estimated: the routes between blocks and the pad.
cw_rf_in rf_in vss 25f ; pad and its route to the core and the tail
cw_d1 d1 vss 5f ; core to follower
cw_rf_out rf_out vss 15f ; route to the mixer
cw_vb1 vb1 vss 5f
cw_vb2 vb2 vss 5f
cw_vtail vtail vss 10f ; reference to the tail and the cascode sink in the core
cw_vbuf vbuf vss 5f
cw_vsink vsink vss 5f
cw_vddr vddr vss 5f
cw_mmb mmb vss 10f ; mode inverters to the reference's switches
cw_mhb mhb vss 15f
cw_mhr mhr vss 10f ; driver to the core's R2 switch

.ends coldwake_lna
