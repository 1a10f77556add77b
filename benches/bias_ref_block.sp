bias_ref supply current through the enable header

* SUPPLY AND HEADER
* The header gate is held low through a kit resistor, as the enabled inverter in en_ctrl holds it.
vdd vdd 0 pwl(0 0 10u {vdd})
xhd vddr pdh vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrg pdh 0 0 rppd w=0.5u l=5u b=0

xdut vddr vb1 vb2 vtail vbuf vsink vdd vdd 0 bias_ref

* CORE LOADS
* Gates and coupling-capacitor plates that each bias line meets in the LNA.
xm2 0 vb2 0 0 sg13_lv_nmos w=112u l=0.13u ng=28 as=15.2p ad=15.2p ps=140u pd=140u
xtail 0 vtail 0 0 sg13_lv_nmos w=72u l=0.5u ng=12 as=9.8p ad=9.8p ps=90u pd=90u
xsink 0 vsink 0 0 sg13_lv_nmos w=36u l=1u ng=6 as=4.9p ad=4.9p ps=45u pd=45u
xc1 vb1 0 cap_cmim w=26u l=26u
xcf vbuf 0 cap_cmim w=26u l=26u

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vdd) v(vb2)
tran 20n 50u
meas tran iddr_avg avg i(vdd) from=40u to=50u
let iddr_ma = -iddr_avg*1e3
echo "iddr_ma = $&iddr_ma"
.endc
.end
