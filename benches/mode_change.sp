coldwake mode changes at the 2.44 GHz output
.include $ROOT/cells/coldwake_lna.spice
.include $ROOT/benches/en_driver.spice

* SUPPLY AND ENABLE
* en rises at 50 ns with both mode pins high, so the run starts in the high mode.
vdd vdd 0 {vdd}
ven en_n 0 pwl(0 {vdd} 50n {vdd} 50.05n 0)
xdrive en_n en vdd 0 en_driver

* MODE PINS
* high, then low at 0.9 us, medium at 1.55 us, high at 2.2 us, low at 2.85 us and high again
* at 3.5 us, each with a 50 ps edge into the same inverter driver as en.
vmm mode_medium_n 0 pwl(0 0 0.9u 0 0.90005u {vdd} 1.55u {vdd} 1.55005u 0 2.85u 0 2.85005u {vdd} 3.5u {vdd} 3.50005u 0)
xdrive_medium mode_medium_n mode_medium vdd 0 en_driver
vmh mode_high_n 0 pwl(0 0 0.9u 0 0.90005u {vdd} 2.2u {vdd} 2.20005u 0 2.85u 0 2.85005u {vdd} 3.5u {vdd} 3.50005u 0)
xdrive_high mode_high_n mode_high vdd 0 en_driver

* PORT
* -40 dBm available from 50 ohm is 6.325 mV of open-circuit amplitude.
vsrc src 0 sin(0 6.325m 2.44e9)
rsrc src port 50
cblock port rf_in 10p

xdut rf_in rf_out en mode_medium mode_high vdd 0 coldwake_lna
cload rf_out 0 150f

* Trapezoidal integration at 20 ps steps, as in the wakeup bench.
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out) v(rf_in) v(mode_medium) v(mode_high)
tran 10p 4.15u 0.6u 20p
wrdata mode_change.dat v(rf_out) v(rf_in) v(mode_medium) v(mode_high)
.endc
.end
