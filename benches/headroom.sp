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
echo "m1_margin_v = $&m1_margin_v"
echo "m3_margin_v = $&m3_margin_v"
echo "tail_margin_v = $&tail_margin_v"
echo "sink_margin_v = $&sink_margin_v"
.endc
.end
