coldwake input match over frequency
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
* Port 2 and its 1 nF block are kept from sparam.sp, so S11 is the one that row judges.
vport1 src1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 src1 rf_in 10p
vport2 src2 0 dc 0 ac 0 portnum 2 z0 50
cblock2 src2 rf_out 1n

xdut rf_in rf_out en mode_medium mode_high vdd 0 coldwake_lna
cload rf_out 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* SWEEP
sp dec 100 100e6 10e9
let s11_db = db(s_1_1)
wrdata sweep_sparam.dat s11_db

* WORST IN BAND
sp lin 9 2.40e9 2.48e9
let s11_band = db(s_1_1)
let s11_db = vecmax(s11_band)
echo "s11_db = $&s11_db"
.endc
.end
