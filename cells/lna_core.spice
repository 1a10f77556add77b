.subckt lna_core s1 d1 vb1 vb2 vdd vss

* COMMON GATE AND CASCODE
XM1 x g1 s1 vss sg13_lv_nmos w=32u l=0.13u ng=4 as=6.08p ad=7.28p ps=33.52u pd=41.82u ; gm1 5 mS at 0.43 mA, the density sets the intercept
XM3 d1 vdd x vss sg13_lv_nmos w=24u l=0.13u ng=3 as=4.56p ad=5.76p ps=25.14u pd=33.44u ; M1 finger width, narrow to keep its drain off d1
XRL vdd d1 vss rppd w=2u l=5.5u b=0 ; 745 ohm, gain RL/Rin

* GM BOOST
XM2 boost g2 vss vss sg13_lv_nmos w=112u l=0.13u ng=18 as=23.15p ad=21.28p ps=131.9u pd=118.8u ; gm2 12 mS at 0.82 mA, the noise lever
XR2 vdd boost vss rppd w=2u l=3.4u b=0 ; 470 ohm, A near 2.7 with ro2, the boost pole lag trims the match
XCC1 boost g1 cap_cmim w=26u l=26u ; 1 pF against Cgs1 keeps 0.9 of A
XRB1 vb1 g1 vss rppd w=0.5u l=48u b=0 ; 25 kohm, 25 ns with Cc1

* INPUT SENSE
XCC2A s1 g2 cap_cmim w=25.46u l=25.46u ; 2 pF in two halves against the Miller-loaded M2 gate
XCC2B s1 g2 cap_cmim w=25.46u l=25.46u ; the generator draws 30 um a side at most
XRB2 vb2 g2 vss rppd w=0.5u l=23u b=0 ; 12 kohm, 24 ns with Cc2

.ends lna_core
