en_ctrl header drop, clamp leakage and mode outputs

* SUPPLY AND PINS
* The mode pins step through the codes 00, 10, 01 and 11 (mode_medium, mode_high) for 1 us
* each, then return to 00 so that mhr rises through its weak pull-up.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vmedium mode_medium 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
vhigh mode_high 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)

xdut en mode_medium mode_high vdd vddr vb1 vb2 vtail vbuf vsink mmb mhb mhr 0 en_ctrl

* LOADS
* vddr carries the 0.2 mA of bias_ref's iddr row, and mhr the core's 0.5 pF switch gate.
iddr vddr 0 200u
cmhr mhr 0 0.5p

* BIAS LINES
* vb1 and vbuf follow vddr and are set as their shares of vdd. The replica lines take their
* highest level over tt, ss_cold and ff_hot (bias_ref schematic with the header).
vline1 vb1 0 {0.78*vdd}
vline2 vb2 0 0.54
vline3 vtail 0 0.45
vline4 vbuf 0 {0.91*vdd}
vline5 vsink 0 0.53

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(vddr) v(mmb) v(mhb) v(mhr) v(mode_high) i(vline1) i(vline2) i(vline3) i(vline4) i(vline5)
tran 1n 5.5u

let drop = v(vdd) - v(vddr)
meas tran drop_avg avg drop from=0.5u to=0.9u
let leak = -(i(vline1) + i(vline2) + i(vline3) + i(vline4) + i(vline5))
meas tran leak_avg avg leak from=0.5u to=0.9u
let drop_mv = drop_avg*1e3
let leak_na = leak_avg*1e9
echo "drop_mv = $&drop_mv"
echo "leak_na = $&leak_na"

* LEVELS IN EACH CODE
meas tran mmb_00 find v(mmb) at=0.9u
meas tran mhb_00 find v(mhb) at=0.9u
meas tran mhr_00 find v(mhr) at=0.9u
meas tran mmb_10 find v(mmb) at=1.9u
meas tran mhb_10 find v(mhb) at=1.9u
meas tran mhr_10 find v(mhr) at=1.9u
meas tran mmb_01 find v(mmb) at=2.9u
meas tran mhb_01 find v(mhb) at=2.9u
meas tran mhr_01 find v(mhr) at=2.9u
meas tran mmb_11 find v(mmb) at=3.9u
meas tran mhb_11 find v(mhb) at=3.9u
meas tran mhr_11 find v(mhr) at=3.9u

* R2 SWITCH RELEASE
* Time from mode_high falling to mhr at half and at 90% of the supply, through the weak pull-up
let half = v(vdd)[0]*0.5
let most = v(vdd)[0]*0.9
meas tran t_fall when v(mode_high)=$&half fall=1
meas tran t_half when v(mhr)=$&half rise=1 td=4u
meas tran t_most when v(mhr)=$&most rise=1 td=4u
let mhr_half_ns = (t_half - t_fall)*1e9
let mhr_90_ns = (t_most - t_fall)*1e9
echo "mhr_half_ns = $&mhr_half_ns"
echo "mhr_90_ns = $&mhr_90_ns"
.endc
.end
