.subckt out_buf d1 rf_out vbuf vsink vdd vss

* LEVEL SHIFT
XCC3 d1 gf cap_cmim w=18u l=18u ; 0.49 pF, 0.95 of d1 against the follower gate
XRB3 vbuf gf vss rppd w=0.5u l=48u b=0 ; 25 kohm, 12 ns with Cc3

* FOLLOWER
XMF vdd gf rf_out vss sg13_lv_nmos w=60u l=0.13u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u ; 5 mS into 150 fF
XMS rf_out vsink vss vss sg13_lv_nmos w=18u l=0.5u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u ; 0.42 mA, the 150 fF load current at the intercept and its margin

.ends out_buf
