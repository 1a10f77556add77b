.subckt coldwake_lna rf_in rf_out en vdd vss

* BLOCKS
xen en vdd vddr vb1 vb2 vtail vbuf vsink vss en_ctrl
xref vddr vb1 vb2 vtail vbuf vsink vss bias_ref
xcore rf_in d1 vb1 vb2 vdd vss lna_core
xtail rf_in vtail vss lna_tail
xbuf d1 rf_out vbuf vsink vdd vss out_buf

* WIRE LOADS
* Estimates until each block is drawn and extracted; a drawn block loses its lines here.
* Inner nets are reached by their flattened names (xcore.boost), which ngspice resolves.
* The MIM bottom-plate estimates (about 0.015 fF/um^2) sit on the plate's net, since the kit's
* cap_cmim model has none.
cw_rf_in rf_in vss 40f ; pad route and M1, M2 sources
cw_d1 d1 vss 10f
cw_rf_out rf_out vss 15f
cw_vb1 vb1 vss 5f
cw_vb2 vb2 vss 5f
cw_vtail vtail vss 5f
cw_vbuf vbuf vss 5f
cw_vsink vsink vss 5f
cw_vddr vddr vss 5f
cw_core_x xcore.x vss 3f
cw_core_boost xcore.boost vss 8f
cw_core_g1 xcore.g1 vss 15f ; Cc1 bottom plate
cw_core_g2 xcore.g2 vss 25f ; Cc2 bottom plate
cw_buf_gf xbuf.gf vss 8f ; Cc3 bottom plate

.ends coldwake_lna
