coldwake saturation margins
.include $ROOT/cells/coldwake_lna.spice
.include $ROOT/benches/en_driver.spice

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en_n 0 0
xdrive en_n en vdd 0 en_driver

* PORT
rsrc port 0 50
cblock port rf_in 10p

xdut rf_in rf_out en vdd 0 coldwake_lna
cload rf_out 0 150f

* Device names are read, so this deck runs on the schematic only (signoff sim --schematic).
.control
set num_threads=1
op
let m1_margin_v = @n.xdut.xcore.xm1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm1.nsg13_lv_nmos[vdss]
let m3_margin_v = @n.xdut.xcore.xm3.nsg13_lv_nmos[vds] - @n.xdut.xcore.xm3.nsg13_lv_nmos[vdss]
let tail_margin_v = @n.xdut.xtail.xmt.nsg13_lv_nmos[vds] - @n.xdut.xtail.xmt.nsg13_lv_nmos[vdss]
let sink_margin_v = @n.xdut.xbuf.xms.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xms.nsg13_lv_nmos[vdss]
* The stack's parts: at 1.08 V, Vgs3 + Vdsat1 + Vdsat of the tail and 0.1 V must fit under vdd,
* and at the fast corners the drop across RL must leave M3 its Vdsat under Vgs3.
let vgs3_v = @n.xdut.xcore.xm3.nsg13_lv_nmos[vgs]
let vdsat1_v = @n.xdut.xcore.xm1.nsg13_lv_nmos[vdss]
let vdsat3_v = @n.xdut.xcore.xm3.nsg13_lv_nmos[vdss]
let vdsat_tail_v = @n.xdut.xtail.xmt.nsg13_lv_nmos[vdss]
let id1_ma = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids] * 1e3
let s1_v = v(rf_in)
let x_v = v(xdut.xcore.x)
let d1_v = v(xdut.d1)
echo "m1_margin_v = $&m1_margin_v"
echo "m3_margin_v = $&m3_margin_v"
echo "tail_margin_v = $&tail_margin_v"
echo "sink_margin_v = $&sink_margin_v"
echo "vgs3_v = $&vgs3_v"
echo "vdsat1_v = $&vdsat1_v"
echo "vdsat3_v = $&vdsat3_v"
echo "vdsat_tail_v = $&vdsat_tail_v"
echo "id1_ma = $&id1_ma"
echo "s1_v = $&s1_v"
echo "x_v = $&x_v"
echo "d1_v = $&d1_v"
.endc
.end
