coldwake wake-up from the enable edge
.include $ROOT/cells/coldwake_lna.spice
.include $ROOT/benches/en_driver.spice

* SUPPLY AND ENABLE
* en rises at 0.2 us with a 50 ps edge, after a power-down start.
vdd vdd 0 {vdd}
ven en_n 0 pwl(0 {vdd} 0.2u {vdd} 0.20005u 0)
xdrive en_n en vdd 0 en_driver

* MODE PINS
* Both low is the low mode. Each pin is driven like en, through an inverter driver.
.param mode_medium=0 mode_high=0
vmm mode_medium_n 0 {vdd*(1-mode_medium)}
xdrive_medium mode_medium_n mode_medium vdd 0 en_driver
vmh mode_high_n 0 {vdd*(1-mode_high)}
xdrive_high mode_high_n mode_high vdd 0 en_driver

* PORT
* -40 dBm available from 50 ohm is 6.325 mV of open-circuit amplitude.
vsrc src 0 sin(0 6.325m 2.44e9)
rsrc src port 50
cblock port rf_in 10p

xdut rf_in rf_out en mode_medium mode_high vdd 0 coldwake_lna
cload rf_out 0 150f

* Gear integration damps the tone by 0.4 dB at a 20 ps step, trapezoidal by 0.1 dB. A 25 ps step
* reads 0.05 dB under a 20 ps one at ss_cold, and the run ends 1.4 us after the edge, which
* leaves the last 0.16 us as the settled window behind a 1 us limit.
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out) v(rf_in) v(en)
tran 10p 1.6u 0 25p
wrdata wakeup.dat v(rf_out) v(rf_in) v(en)
.endc
.end
