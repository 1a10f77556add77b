coldwake saturation margins from node voltages
.include $ROOT/cells/coldwake_lna.spice
.include $ROOT/benches/en_driver.spice

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en_n 0 0
xdrive en_n en vdd 0 en_driver

* MODE PINS
* Both low is the low mode. Each pin is driven like en, through an inverter driver.
.param mode_medium=0 mode_high=0
vmm mode_medium_n 0 {vdd*(1-mode_medium)}
xdrive_medium mode_medium_n mode_medium vdd 0 en_driver
vmh mode_high_n 0 {vdd*(1-mode_high)}
xdrive_high mode_high_n mode_high vdd 0 en_driver

* PORT
rsrc port 0 50
cblock port rf_in 10p

xdut rf_in rf_out en mode_medium mode_high vdd 0 coldwake_lna
cload rf_out 0 150f

* DEVICE COPIES
* Extraction renumbers the devices, so each one of the stack and M2 is copied here at its drawn size
* and driven by the node voltages of the circuit. A copy has the terminal voltages of its
* device and the same model, so its vds and vdss are those of the device.
e_m1d m1d 0 xdut.xcore.x 0 1
e_m1g m1g 0 xdut.xcore.g1 0 1
e_m1s m1s 0 rf_in 0 1
xm1 m1d m1g m1s 0 sg13_lv_nmos w=32u l=0.13u ng=4 as=6.08p ad=7.28p ps=33.52u pd=41.82u
e_m3d m3d 0 xdut.d1 0 1
e_m3g m3g 0 xdut.xcore.vcas 0 1
e_m3s m3s 0 xdut.xcore.x 0 1
xm3 m3d m3g m3s 0 sg13_lv_nmos w=24u l=0.13u ng=3 as=4.56p ad=5.76p ps=25.14u pd=33.44u
e_td td 0 rf_in 0 1
e_tg tg 0 xdut.vtail 0 1
xtail td tg 0 0 sg13_lv_nmos w=72u l=0.5u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u
e_m2d m2d 0 xdut.xcore.boost 0 1
e_m2g m2g 0 xdut.xcore.g2 0 1
xm2 m2d m2g 0 0 sg13_lv_nmos w=112u l=0.13u ng=18 as=23.15p ad=21.28p ps=131.9u pd=118.8u
e_sd sd 0 rf_out 0 1
e_sg sg 0 xdut.vsink 0 1
xsink sd sg 0 0 sg13_lv_nmos w=36u l=1u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u

.control
set num_threads=1
op
let m1_margin_mv = 1e3*(@n.xm1.nsg13_lv_nmos[vds] - @n.xm1.nsg13_lv_nmos[vdss])
let m3_margin_mv = 1e3*(@n.xm3.nsg13_lv_nmos[vds] - @n.xm3.nsg13_lv_nmos[vdss])
let tail_margin_mv = 1e3*(@n.xtail.nsg13_lv_nmos[vds] - @n.xtail.nsg13_lv_nmos[vdss])
let sink_margin_mv = 1e3*(@n.xsink.nsg13_lv_nmos[vds] - @n.xsink.nsg13_lv_nmos[vdss])
let m2_margin_mv = 1e3*(@n.xm2.nsg13_lv_nmos[vds] - @n.xm2.nsg13_lv_nmos[vdss])
let least = min(m1_margin_mv, m3_margin_mv)
let least = min(least, tail_margin_mv)
let headroom_mv = min(least, sink_margin_mv)

* The stack's parts: the margins of M1, M3 and the tail add up to
* vdd - I1*RL - (Vdsat1 + Vdsat3 + Vdsat of the tail), wherever vcas and s1 sit.
let stack_sum_mv = m1_margin_mv + m3_margin_mv + tail_margin_mv
let vcas_v = v(xdut.xcore.vcas)
let s1_v = v(rf_in)
let x_v = v(xdut.xcore.x)
let d1_v = v(xdut.d1)
echo "headroom_mv = $&headroom_mv"
echo "m1_margin_mv = $&m1_margin_mv"
echo "m3_margin_mv = $&m3_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "m2_margin_mv = $&m2_margin_mv"
echo "stack_sum_mv = $&stack_sum_mv"
echo "vcas_v = $&vcas_v"
echo "s1_v = $&s1_v"
echo "x_v = $&x_v"
echo "d1_v = $&d1_v"
.endc
.end
