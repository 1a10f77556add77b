.subckt lna_core s1 d1 vb1 vb2 vdd vss

* COMMON GATE AND CASCODE
XM1 x g1 s1 vss sg13_lv_nmos w=36u l=0.13u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u ; gm1 5 mS at the tail current
XM3 d1 vdd x vss sg13_lv_nmos w=36u l=0.13u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u ; keeps the d1 swing off Cgd1
XRL vdd d1 vss rppd w=2u l=5.5u b=0 ; 745 ohm, gain RL/Rin

* GM BOOST
XM2 boost g2 vss vss sg13_lv_nmos w=104u l=0.13u ng=16 as=21.71p ad=19.76p ps=123.7u pd=110.1u ; gm2 14 mS, the noise lever
XR2 vdd boost vss rppd w=2u l=1.98u b=0 ; 290 ohm, boost pole near 5 GHz
XCC1 boost g1 cap_cmim w=26u l=26u ; 1 pF against Cgs1 keeps 0.9 of A
XRB1 vb1 g1 vss rppd w=0.5u l=48u b=0 ; 25 kohm, 25 ns with Cc1

* INPUT SENSE
XCC2 s1 g2 cap_cmim w=36u l=36u ; 2 pF against the Miller-loaded M2 gate
XRB2 vb2 g2 vss rppd w=0.5u l=23u b=0 ; 12 kohm, 24 ns with Cc2

.ends lna_core
