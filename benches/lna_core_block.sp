lna_core gain from s1 to d1 at 2.44 GHz
* SUPPLY
* vbias feeds the bias networks, so the rest of the supply current is M1's and M2's, with
* the cascode sink's 12 uA counted in i_m2_ma.
vdd vdd 0 {vdd}
vbias vdd vdd_bias 0

* PORT
vsrc src 0 dc 0 ac 1
rsrc src port 50
cblock port s1 10p

* M1 CURRENT
* An rppd to ground stands for the tail, and vm1 reads the current of M1 and M3.
vm1 s1 ns1 0
xrs ns1 0 0 rppd w=2u l=4.8u b=0

* VB1
* A diode replica at M1's density plus a share of the rest of the supply, the same
* network as in bias_ref.
xtop1 vdd_bias vb1 0 rppd w=0.5u l=25u b=0
xbot1 vb1 nd1 0 rppd w=0.5u l=22u b=0
xr1 nd1 nd1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VB2
* An 8u/0.13u diode replica of M2, fed from the supply through rppd.
xtop2 vdd_bias vb2 0 rppd w=0.5u l=36u b=0
xr2 vb2 vb2 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* VTAIL
* A 2u/0.5u diode replica of the tail unit, as in the lna_tail bench, for the cascode sink.
xrtail vdd_bias vtail 0 rppd w=0.5u l=190u b=0
xrt vtail vtail 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xdut s1 d1 vb1 vb2 vtail vdd vdd 0 lna_core

* FOLLOWER INPUT
* About 40 fF for the follower's input.
xcload d1 0 cap_cmim w=5.16u l=5.16u

.control
set num_threads=1
op
let i_m1_ma = i(vm1)*1e3
let i_m2_ma = (-i(vdd) - i(vbias) - i(vm1))*1e3
let s1_dc = v(s1)
let d1_dc = v(d1)
let boost_dc = v(xdut.boost)
echo "i_m1_ma = $&i_m1_ma"
echo "i_m2_ma = $&i_m2_ma"
echo "s1_dc = $&s1_dc"
echo "d1_dc = $&d1_dc"
echo "boost_dc = $&boost_dc"

ac lin 1 2.44e9 2.44e9
let gain_db = db(v(d1)/v(s1))
let a_mag = mag(v(xdut.g1)/v(s1))
echo "gain_db = $&gain_db"
echo "a_mag = $&a_mag"
.endc
.end
