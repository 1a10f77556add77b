coldwake supply rejection
.include $ROOT/cells/coldwake_lna.spice
.include $ROOT/benches/en_driver.spice

* SUPPLY AND ENABLE
vdd vdd 0 dc {vdd} ac 0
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
* The source resistor is noiseless, as in the noise bench, so that the same deck gives the
* LNA's own noise factor for the supply noise that costs 0.5 dB of NF.
vsrc src 0 dc 0 ac 1
rsrc src port 50 noisy=0
cblock port rf_in 10p

xdut rf_in rf_out en mode_medium mode_high vdd 0 coldwake_lna
cload rf_out 0 150f

.control
set num_threads=1
op

* PIN TO RF_OUT
ac lin 1 2.44e9 2.44e9
let pin_db = db(v(rf_out)/v(rf_in))
let emf_mag = mag(v(rf_out))

* VDD TO RF_OUT
alter @vsrc[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 2.44e9 2.44e9
let vdd_db = db(v(rf_out))
let vdd_mag = mag(v(rf_out))
let d1_vdd_db = db(v(xdut.d1))
ac lin 1 1e6 1e6
let vdd_1mhz_db = db(v(rf_out))
let ripple_1mhz_mv = 1/mag(v(rf_out))

* The supply noise density near 2.44 GHz that raises the noise factor by 10^0.05. The noise
* analysis leaves its spectrum as the current plot.
alter @vsrc[acmag] = 1
alter @vdd[acmag] = 0
noise v(rf_out) vsrc lin 1 2.44e9 2.44e9
let f_lna = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let vdd_noise_nv = 1e9*sqrt(f_lna*(10^0.05 - 1)*4*1.380649e-23*290*50)*ac1.emf_mag/ac2.vdd_mag

let psrr_db = ac1.pin_db - ac2.vdd_db
echo "psrr_db = $&psrr_db"
echo "pin_db = $&ac1.pin_db"
echo "vdd_db = $&ac2.vdd_db"
echo "d1_vdd_db = $&ac2.d1_vdd_db"
echo "vdd_1mhz_db = $&ac3.vdd_1mhz_db"
echo "ripple_1mhz_mv = $&ac3.ripple_1mhz_mv"
echo "vdd_noise_nv = $&vdd_noise_nv"
.endc
.end
