coldwake recovery from an in-band burst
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
* One 2.44 GHz tone whose open-circuit amplitude follows venv: the -40 dBm probe, the burst
* from 0.3 to 1.3 us with 1 ns edges, then the probe alone for 0.9 us. amp() is the
* open-circuit amplitude of a power in dBm from 50 ohm.
.func amp(p) {2*sqrt(0.1*pow(10, p/10))}
.param burst_dbm=-10
venv env 0 pwl(0 {amp(-40)} 0.3u {amp(-40)} 0.301u {amp(burst_dbm)} 1.3u {amp(burst_dbm)} 1.301u {amp(-40)})
bsrc src 0 v = v(env)*sin(2*pi*2.44e9*time)
rsrc src port 50
cblock port rf_in 10p

xdut rf_in rf_out en mode_medium mode_high vdd 0 coldwake_lna
cload rf_out 0 150f

* The integration settings are those of the wakeup bench. The recovery compares the envelope
* with its own pre-burst value, so the 0.05 dB that a 25 ps step takes off the tone cancels.
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out) v(rf_in) v(src) i(vdd) v(xdut.vb1) v(xdut.vb2) v(xdut.vtail) v(xdut.vbuf) v(xdut.vsink) v(xdut.xref.st)
tran 10p 2.2u 0 25p
wrdata blocker.dat v(rf_out) v(rf_in) v(src) i(vdd) v(xdut.vb1) v(xdut.vb2) v(xdut.vtail) v(xdut.vbuf) v(xdut.vsink) v(xdut.xref.st)
.endc
.end
