out_buf gain from d1 to rf_out into 150 fF at 2.44 GHz
* SUPPLY
* vbias and vfeed carry the replicas' currents. The rest of the supply current is the follower's,
* which is the sink's.
vdd vdd 0 {vdd}
vbias vdd vdd_bias 0
vfeed vdd vdd_sink 0

* VBUF
* The divider of bias_ref over its diode replica, fed from the supply in place of vddr.
xtopf vdd_bias vbuf 0 rppd w=0.5u l=32.7u b=0
xbotf vbuf ndf 0 rppd w=0.5u l=156u b=0
xrf ndf ndf 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VSINK
* The 1u/1u replica of bias_ref, fed through rppd at about 12 uA at tt, the 1.8 units of Iref
* that the reference gives it.
xrsink vdd_sink vsink 0 rppd w=0.5u l=120u b=0
xrs vsink vsink 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DRIVE
* d1 sits at the core's level at tt. Cc3 blocks it, so the level only sets the MIM's bias.
vd1 d1 0 dc 0.86 ac 1

xdut d1 rf_out vbuf vsink vdd 0 out_buf
cload rf_out 0 150f

.control
set num_threads=1
op
let i_sink_ma = (-i(vdd) - i(vbias) - i(vfeed))*1e3
let i_replica_ua = i(vfeed)*1e6
let rf_out_dc = v(rf_out)
let vbuf_dc = v(vbuf)
let vsink_dc = v(vsink)
echo "i_sink_ma = $&i_sink_ma"
echo "i_replica_ua = $&i_replica_ua"
echo "rf_out_dc = $&rf_out_dc"
echo "vbuf_dc = $&vbuf_dc"
echo "vsink_dc = $&vsink_dc"

ac lin 1 2.44e9 2.44e9
let gain_db = db(v(rf_out)/v(d1))
let gate_db = db(v(xdut.gf)/v(d1))
echo "gain_db = $&gain_db"
echo "gate_db = $&gate_db"
.endc
.end
