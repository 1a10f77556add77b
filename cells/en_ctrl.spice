.subckt en_ctrl en mode_medium mode_high vdd vddr vb1 vb2 vtail vbuf vsink mmb mhb mhr vss

* ENABLE INVERTERS
* Both inverters take en directly, so the header and the clamps switch together.
XPH pdh en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 26 fF of header gate in under 0.2 ns
XNH pdh en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of XPH, trip point near vdd/2
XPC pdc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; five small clamp gates
XNC pdc en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of XPC

* HEADER
XHD vddr pdh vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u ; 29 mV drop at ss_hot in the high mode, where bias_ref draws near 0.3 mA with its wider M2 replica; four fingers dropped 43 mV

* CLAMPS
XC1 vb1 pdc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the lines carry no DC current, so 1 um is ample
XC2 vb2 pdc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XC1
XC3 vtail pdc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XC1
XC4 vbuf pdc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XC1
XC5 vsink pdc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XC1

* MODE INVERTERS
XPMB mmb mode_medium vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNMB mmb mode_medium vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPHB mhb mode_high vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNHB mhb mode_high vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPHT mht mhb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNHT mht mhb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* R2 SWITCH DRIVER
* The weak pull-up charges the switch gate's 0.5 pF for 60 to 100 ns, so on a change out of the
* high mode R2 returns only after M2's current has fallen (Rb2 Cc2 is about 25 ns). The pull-down
* turns the switch on at once.
XPHR mhr mht vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 4 uA
XNHR mhr mht vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends en_ctrl
