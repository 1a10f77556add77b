coldwake two-tone intermodulation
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
* Two tones of -30 dBm available each (20 mV open-circuit) at 2.435 and 2.445 GHz.
* Every product falls on a 5 MHz grid, so the 200 ns window holds whole periods of all.
.param tone=20m
vtone1 src mid sin(0 {tone} 2.435e9)
vtone2 mid 0 sin(0 {tone} 2.445e9)
rsrc src port 50
cblock port rf_in 10p

xdut rf_in rf_out en mode_medium mode_high vdd 0 coldwake_lna
cload rf_out 0 150f

.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out) v(src)
tran 10p 300n 90n 10p
wrdata two_tone.dat v(rf_out) v(src)
.endc
.end
