coldwake ac gain over frequency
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* SWEEP
ac dec 100 100e6 10e9
let gain_db = db(v(rf_out)/v(rf_in))
wrdata sweep_ac.dat gain_db

* SPOT AT 2.44 GHZ
ac lin 1 2.44e9 2.44e9
let gain_db = db(v(rf_out)/v(rf_in))
echo "gain_db = $&gain_db"
.endc
.end
