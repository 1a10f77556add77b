lna_tail headroom over the s1 range
* BIAS
* A 2u/0.5u diode replica fed from vdd through rppd sets the gate. It runs at 8.4 uA at tt,
* near the 1.3 Iref branch that feeds vtail in bias_ref.
vdd vdd 0 {vdd}
xrbias vdd vtail 0 rppd w=0.5u l=190u b=0
xrt vtail vtail 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT NODE
vs1 src 0 0.35
rs1 src s1 10

xdut s1 vtail 0 lna_tail

.options method=gear reltol=1e-4
.control
set num_threads=1
dc vs1 0.05 0.5 0.002
let tail = -i(vs1)
meas dc i_mid find tail when v(s1)=0.35
meas dc i_high find tail when v(s1)=0.45
meas dc i_low find tail when v(s1)=0.25

* The knee is where the current falls 2% under its saturation line through 0.35 and 0.45 V.
* That sits at or a little above the model's vdss at every corner, so the headroom reads low.
let slope = (i_high - i_mid)/0.1
let sat_ratio = tail/(i_high + (v(s1) - 0.45)*slope)
meas dc knee find v(s1) when sat_ratio=0.98 rise=1

let tail_ua = i_mid*1e6
let tail_ratio = i_low/i_high
let headroom_mv = (0.25 - knee)*1e3
echo "tail_ua = $&tail_ua"
echo "tail_ratio = $&tail_ratio"
echo "headroom_mv = $&headroom_mv"
.endc
.end
