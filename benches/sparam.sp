coldwake input match and stability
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
* Port 2 sees rf_out through a 1 nF DC block, beside the 150 fF mixer load. A smaller
* block would reflect fully at 10 MHz and pin mu near 1 by itself.
vport1 src1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 src1 rf_in 10p
vport2 src2 0 dc 0 ac 0 portnum 2 z0 50
cblock2 src2 rf_out 1n

* PAD AND ESD
* Capacitance that the integrator's pad and ESD add at rf_in. It is 0 in CI, and the
* large-signal record sweeps it.
.param cpad=0
cpad rf_in 0 {cpad}

xdut rf_in rf_out en mode_medium mode_high vdd 0 coldwake_lna
cload rf_out 0 150f

.control
set num_threads=1
op

* S11 IN BAND
sp lin 9 2.40e9 2.48e9
let s11_band = db(s_1_1)
let s11_db = vecmax(s11_band)
echo "s11_db = $&s11_db"

* STABILITY
sp dec 20 10e6 30e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let mu_min = vecmin(mu)
echo "mu_min = $&mu_min"
.endc
.end
