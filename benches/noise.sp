coldwake noise figure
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
* The source resistor is noiseless and its 290 K noise is put back in nf_db. An instance
* temp= would set its noise temperature to temp plus tnom here, 317 K instead of 290 K.
vsrc src 0 dc 0 ac 1
rsrc src port 50 noisy=0
cblock port rf_in 10p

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
noise v(rf_out) vsrc lin 1 2.44e9 2.44e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db = $&nf_db"
.endc
.end
