coldwake mode changes at the 2.44 GHz output
.include $ROOT/cells/coldwake_lna.spice
.include $ROOT/benches/en_driver.spice

* SUPPLY AND ENABLE
* en rises at 50 ns with both mode pins high, so the run starts in the high mode.
vdd vdd 0 {vdd}
ven en_n 0 pwl(0 {vdd} 50n {vdd} 50.05n 0)
xdrive en_n en vdd 0 en_driver

* MODE PINS
* high, then low at 0.6 us, medium at 1.2 us, high at 1.8 us, low at 2.4 us and high again
* at 3.0 us, each with a 50 ps edge into the same inverter driver as en. A change that takes
* more than 0.5 us leaves no settled window and fails the measurement.
vmm mode_medium_n 0 pwl(0 0 0.6u 0 0.60005u {vdd} 1.2u {vdd} 1.20005u 0 2.4u 0 2.40005u {vdd} 3.0u {vdd} 3.00005u 0)
xdrive_medium mode_medium_n mode_medium vdd 0 en_driver
vmh mode_high_n 0 pwl(0 0 0.6u 0 0.60005u {vdd} 1.8u {vdd} 1.80005u 0 2.4u 0 2.40005u {vdd} 3.0u {vdd} 3.00005u 0)
xdrive_high mode_high_n mode_high vdd 0 en_driver

* PORT
* -40 dBm available from 50 ohm is 6.325 mV of open-circuit amplitude.
vsrc src 0 sin(0 6.325m 2.44e9)
rsrc src port 50
cblock port rf_in 10p

xdut rf_in rf_out en mode_medium mode_high vdd 0 coldwake_lna
cload rf_out 0 150f

* Trapezoidal integration at 35 ps steps, a tenth of a period less a margin. The settling time
* compares the envelope with its own settled value, so the 0.2 dB that the step takes off the
* tone does not enter it.
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out) v(rf_in) v(mode_medium) v(mode_high)
tran 10p 3.6u 0.4u 35p
wrdata mode_change.dat v(rf_out) v(rf_in) v(mode_medium) v(mode_high)
.endc
.end
