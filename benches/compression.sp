coldwake input compression from a stepped tone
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
* One 2.44 GHz tone whose available power steps from -40 to -6 dBm in 2 dB steps with 1 ns
* edges. amp() is the open-circuit amplitude of a power in dBm from 50 ohm.
* s1 rings for about 1 us after a level step, but the gain settles sooner: at ss_cold in the low
* mode the -20 dBm step reads within 0.002 dB of a 1 us burst at a 300 ns hold, and 0.025 dB
* high at 150 ns, which moves the compression point by 0.05 dB.
.func amp(p) {2*sqrt(0.1*pow(10, p/10))}
.param hold=300n
.csparam stop={18*hold}
venv env 0 pwl(0 {amp(-40)} {hold} {amp(-40)}
+ {1*hold+1n} {amp(-38)} {2*hold} {amp(-38)}
+ {2*hold+1n} {amp(-36)} {3*hold} {amp(-36)}
+ {3*hold+1n} {amp(-34)} {4*hold} {amp(-34)}
+ {4*hold+1n} {amp(-32)} {5*hold} {amp(-32)}
+ {5*hold+1n} {amp(-30)} {6*hold} {amp(-30)}
+ {6*hold+1n} {amp(-28)} {7*hold} {amp(-28)}
+ {7*hold+1n} {amp(-26)} {8*hold} {amp(-26)}
+ {8*hold+1n} {amp(-24)} {9*hold} {amp(-24)}
+ {9*hold+1n} {amp(-22)} {10*hold} {amp(-22)}
+ {10*hold+1n} {amp(-20)} {11*hold} {amp(-20)}
+ {11*hold+1n} {amp(-18)} {12*hold} {amp(-18)}
+ {12*hold+1n} {amp(-16)} {13*hold} {amp(-16)}
+ {13*hold+1n} {amp(-14)} {14*hold} {amp(-14)}
+ {14*hold+1n} {amp(-12)} {15*hold} {amp(-12)}
+ {15*hold+1n} {amp(-10)} {16*hold} {amp(-10)}
+ {16*hold+1n} {amp(-8)} {17*hold} {amp(-8)}
+ {17*hold+1n} {amp(-6)} {18*hold} {amp(-6)})
bsrc src 0 v = v(env)*sin(2*pi*2.44e9*time)
rsrc src port 50
cblock port rf_in 10p

xdut rf_in rf_out en mode_medium mode_high vdd 0 coldwake_lna
cload rf_out 0 150f

* Every step is read against the lowest one in the same run, so the 0.05 dB that a 25 ps
* step takes off the tone cancels.
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out) v(rf_in) v(src)
tran 10p $&stop 0 25p
wrdata compression.dat v(rf_out) v(rf_in) v(src)
.endc
.end
