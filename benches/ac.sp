coldwake ac gain and boost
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
vsrc src 0 dc 0 ac 1
rsrc src port 50
cblock port rf_in 10p

xdut rf_in rf_out en mode_medium mode_high vdd 0 coldwake_lna
cload rf_out 0 150f

* MIM PLATES
* Zero in every row. The layout-loss run (make loss) sets them on the schematics to the substrate
* capacitance of each coupling MIM's plates, taken from a lone extracted MIM.
.param plate_g1=0 plate_boost=0 plate_gf=0 plate_d1=0
cplate_g1 xdut.xcore.g1 0 {plate_g1}
cplate_boost xdut.xcore.boost 0 {plate_boost}
cplate_gf xdut.xbuf.gf 0 {plate_gf}
cplate_d1 xdut.d1 0 {plate_d1}

.control
set num_threads=1
op
let idd_op_ma = -i(vdd)*1e3
echo "idd_op_ma = $&idd_op_ma"
let s1_dc = v(rf_in)
let rf_out_dc = v(rf_out)
echo "s1_dc = $&s1_dc"
echo "rf_out_dc = $&rf_out_dc"

* MIDBAND REFERENCE
ac lin 1 80e6 80e6
let gain_80m_db = db(v(rf_out)/v(rf_in))

ac lin 1 2.44e9 2.44e9
let gain_db = db(v(rf_out)/v(rf_in))
let core_db = db(v(xdut.d1)/v(rf_in))
let buf_db = db(v(rf_out)/v(xdut.d1))
let drop_db = ac1.gain_80m_db - gain_db
let boost = v(xdut.xcore.g1)/v(rf_in)
let a_mag = mag(boost)
let a_phase_deg = 180/pi*cph(boost)
echo "gain_db = $&gain_db"
echo "core_db = $&core_db"
echo "buf_db = $&buf_db"
echo "drop_db = $&drop_db"
echo "a_mag = $&a_mag"
echo "a_phase_deg = $&a_phase_deg"
.endc
.end
