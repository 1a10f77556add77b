coldwake start-up on a slow supply ramp
.include $ROOT/cells/coldwake_lna.spice
.include $ROOT/benches/en_driver.spice

* SUPPLY AND ENABLE
* vdd ramps over 100 us with en tied high, so the reference must start by itself.
vdd vdd 0 pwl(0 0 100u {vdd})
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
* The tone starts after the ramp. The step is capped at 10 ns over the ramp and the
* truncation-error control refines it once the tone is on, which keeps a run short.
* Gear integration at these steps damps the tone by 1.4 dB, so trapezoidal integration
* with a tight truncation tolerance is used. It reads within 0.1 dB of the ac bench at tt.
vsrc src 0 sin(0 6.325m 2.44e9 100.15u)
rsrc src port 50
cblock port rf_in 10p

xdut rf_in rf_out en mode_medium mode_high vdd 0 coldwake_lna
cload rf_out 0 150f

.options method=trap reltol=1e-5 trtol=1
.control
set num_threads=1
save v(rf_out) v(rf_in)
tran 10p 100.45u 100.25u 10n

* FUNDAMENTAL OVER 366 WHOLE CYCLES
linearize v(rf_out) v(rf_in)
let t = time
let keep = (t ge 100.3u)
let w = 2*pi*2.44e9
let out_i = mean(keep*v(rf_out)*cos(w*t))
let out_q = mean(keep*v(rf_out)*sin(w*t))
let in_i = mean(keep*v(rf_in)*cos(w*t))
let in_q = mean(keep*v(rf_in)*sin(w*t))
let gain_db = 10*log10((out_i^2 + out_q^2)/(in_i^2 + in_q^2))
echo "gain_db = $&gain_db"
.endc
.end
