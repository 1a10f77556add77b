coldwake supply current, active and power-down
.include $ROOT/cells/coldwake_lna.spice
.include $ROOT/benches/en_driver.spice

* SUPPLY AND ENABLE
* en is high until 1 us and falls with a 50 ps edge. The power-down current is read from
* 34 to 39 us after the edge, because the clamped bias lines leak down for about 30 us.
vdd vdd 0 {vdd}
ven en_n 0 pwl(0 0 1u 0 1.00005u {vdd})
xdrive en_n en vdd 0 en_driver

* MODE PINS
* Both low is the low mode. Each pin is driven like en, through an inverter driver.
.param mode_medium=0 mode_high=0
vmm mode_medium_n 0 {vdd*(1-mode_medium)}
xdrive_medium mode_medium_n mode_medium vdd 0 en_driver
vmh mode_high_n 0 {vdd*(1-mode_high)}
xdrive_high mode_high_n mode_high vdd 0 en_driver

* PORT
rsrc rf_src 0 50
cblock rf_src rf_in 10p

xdut rf_in rf_out en mode_medium mode_high vdd 0 coldwake_lna
cload rf_out 0 150f

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vdd)
tran 1n 40u 0 20n
meas tran idd_avg avg i(vdd) from=0.7u to=0.95u
meas tran ipd_avg avg i(vdd) from=35u to=40u
let idd_ma = -idd_avg*1e3
let ipd_ua = -ipd_avg*1e6
echo "idd_ma = $&idd_ma"
echo "ipd_ua = $&ipd_ua"
.endc
.end
