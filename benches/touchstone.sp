coldwake two-port S-parameters for Touchstone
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

* PORTS
* Both pins carry DC, so each port has a 100 nF block. At 100 MHz that is 16 mohm in series
* with 50 ohm, which leaves the file as the bare IP. There is no mixer load on rf_out.
vport1 src1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 src1 rf_in 100n
vport2 src2 0 dc 0 ac 0 portnum 2 z0 50
cblock2 src2 rf_out 100n

xdut rf_in rf_out en mode_medium mode_high vdd 0 coldwake_lna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* SWEEP
* The 10 MHz step puts point 234 exactly on 2.44 GHz.
sp lin 591 100e6 6e9
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s12_re = real(s_1_2)
let s12_im = imag(s_1_2)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
wrdata touchstone.dat s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im

* AT 2.44 GHZ
let spot_hz = real(frequency[234])
let s11_db = db(s_1_1[234])
let s21_db = db(s_2_1[234])
echo "spot_hz = $&spot_hz"
echo "s11_db = $&s11_db"
echo "s21_db = $&s21_db"
.endc
.end
