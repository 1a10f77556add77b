.subckt lna_core s1 d1 vb1 vb2 vtail mhr vdd vss

* COMMON GATE AND CASCODE
XM1 x g1 s1 vss sg13_lv_nmos w=32u l=0.13u ng=4 as=6.08p ad=7.28p ps=33.52u pd=41.82u ; gm1 5 mS at 0.43 mA, the density sets the intercept
XM3 d1 vcas x vss sg13_lv_nmos w=24u l=0.13u ng=3 as=4.56p ad=5.76p ps=25.14u pd=33.44u ; M1 finger width, narrow to keep its drain off d1

* LOAD
* RL is split, and the MIM at its midpoint filters the supply with the same RC as R2's rail,
* so the RL and R2 paths from vdd to d1 keep the balance in which they cancel.
XRLA vdd rlm vss rppd w=4u l=0.7u b=0 ; 63 ohm, 0.3 ns with Cl
XRLB rlm d1 vss rppd w=2u l=5.25u b=0 ; 713 ohm, RL 776 ohm in all
XCLA rlm vss cap_cmim w=26u l=26u ; Cl 5 pF in five units
XCLB rlm vss cap_cmim w=26u l=26u ; same as XCLA
XCLC rlm vss cap_cmim w=26u l=26u ; same as XCLA
XCLD rlm vss cap_cmim w=26u l=26u ; same as XCLA
XCLE rlm vss cap_cmim w=26u l=26u ; same as XCLA

* CASCODE GATE
* vcas sits one PMOS Vsg above vb1, M1's own gate level, so x follows s1 and M1 keeps its Vds
* at every corner, while M3 takes what RL's drop leaves. Where that level passes vdd (the slow
* corners at 1.08 V) vcas rests on XRC at vdd. XMC opens the branch when vtail is clamped in
* power-down, so vcas rests at vdd then too.
XRC vdd vcas vss rppd w=0.5u l=200u b=0 ; 100 kohm, about 0.1 uA through XPL at tt
XPL nmc vb1 vcas vcas sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; its own well on vcas, so no body effect
XMC nmc vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one tail unit, a switch at this current
XCC vcas vss cap_cmim w=26u l=26u ; 1 pF, holds the gate at AC ground

* GM BOOST
XM2 boost g2 vss vss sg13_lv_nmos w=112u l=0.13u ng=18 as=23.15p ad=21.28p ps=131.9u pd=118.8u ; gm2 11 mS at 0.78 mA, the noise lever
XR2 r2m boost vss rppd w=2u l=3.9u b=0 ; 538 ohm, A near 2.5 with ro2, the boost pole lag trims the match
XCC1 boost g1 cap_cmim w=26u l=26u ; 1 pF against Cgs1 keeps 0.9 of A
XRB1 vb1 g1 vss rppd w=0.5u l=48u b=0 ; 25 kohm, 25 ns with Cc1

* HIGH-MODE R2
* A second R2 branch, switched on in the high mode. The switch sits at r2m behind the poly, so
* in the low mode boost sees its 10 fF through 150 ohm; every fF on boost costs the low mode's match.
* Its gate is held at AC ground by XCH, since the driver's noise would reach boost.
XR2H boost r2h vss rppd w=2u l=1.09u b=0 ; 150 ohm, the branch's fixed part
XSRH r2h mhr r2m r2m sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=7.36u pd=9.72u ; about 360 ohm at tt in triode, its own well
XCH mhr vss cap_cmim w=18u l=18u ; 0.5 pF, also the delay capacitor of the switch's turn-off

* R2 RAIL
XRF vdd r2m vss rppd w=10u l=1.3u b=0 ; 41 ohm, 32 mV at 0.78 mA
XCFA r2m vss cap_cmim w=26u l=26u ; Cf 7 pF in seven units, 0.3 ns with XRF
XCFB r2m vss cap_cmim w=26u l=26u ; same as XCFA
XCFC r2m vss cap_cmim w=26u l=26u ; same as XCFA
XCFD r2m vss cap_cmim w=26u l=26u ; same as XCFA
XCFE r2m vss cap_cmim w=26u l=26u ; same as XCFA
XCFF r2m vss cap_cmim w=26u l=26u ; same as XCFA
XCFG r2m vss cap_cmim w=26u l=26u ; same as XCFA

* INPUT SENSE
XCC2A s1 g2 cap_cmim w=25.46u l=25.46u ; 2 pF in two halves against the Miller-loaded M2 gate
XCC2B s1 g2 cap_cmim w=25.46u l=25.46u ; the generator draws 30 um a side at most
XRB2 vb2 g2 vss rppd w=0.5u l=23u b=0 ; 12 kohm, 24 ns with Cc2

.ends lna_core
