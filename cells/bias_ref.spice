.subckt bias_ref vddr vb1 vb2 vtail vbuf vsink mmb mhb vss
.param n_boost=10.5 n_tail=4.78 n_sink=1.8 ; branch currents in units of Iref, which hold M2 at 0.75 mA and the tail at 0.43 mA at tt (headroom bench on the extracted blocks)
.param wunit=8u ; PMOS mirror width for one Iref
.param n_boost_medium=17.4 n_tail_medium=0.55 n_sink_medium=1.2 n_buf_medium=1.8 ; units that mode_medium adds, M2 1.38 mA at tt
.param n_boost_high=10.4 n_sink_high=0.75 n_buf_high=2.7 ; units that mode_high adds, M2 2.0 mA at tt

* BETA MULTIPLIER
XPA na vp vddr vddr sg13_lv_pmos w=8u l=1u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u ; 8 um^2 keeps the 1:1 ratio within 1%
XPB vp vp vddr vddr sg13_lv_pmos w=8u l=1u ng=2 as=1.52p ad=1.52p ps=8.76u pd=8.76u ; same as XPA
XNA na na vss vss sg13_lv_nmos w=8u l=0.75u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 6 um^2, since at 2 um^2 its offset set half of the gain spread
XNB1 vp na nr vss sg13_lv_nmos w=8u l=0.75u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; K = 8, units placed around XNA
XNB2 vp na nr vss sg13_lv_nmos w=8u l=0.75u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; same as XNB1
XNB3 vp na nr vss sg13_lv_nmos w=8u l=0.75u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; same as XNB1
XNB4 vp na nr vss sg13_lv_nmos w=8u l=0.75u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; same as XNB1
XNB5 vp na nr vss sg13_lv_nmos w=8u l=0.75u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; same as XNB1
XNB6 vp na nr vss sg13_lv_nmos w=8u l=0.75u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; same as XNB1
XNB7 vp na nr vss sg13_lv_nmos w=8u l=0.75u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; same as XNB1
XNB8 vp na nr vss sg13_lv_nmos w=8u l=0.75u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; same as XNB1
* Rref is 28% rsil, whose +3100 ppm/K against rppd's +170 ppm/K makes the reference
* resistor rise about 1000 ppm/K. The loop current then climbs less from -40 to 85 C, which
* moves gm, match and gain margin from the hot corners to the cold ones where they are least.
XRREF nr nrs vss rppd w=1u l=38u b=0 ; 9.9 kohm, Iref back to 6.4 uA with the longer pair
XRSIL nrs vss vss rsil w=0.5u l=261u b=0 ; 3.7 kohm, 13.6 kohm in all

* START-UP
* XSI pulls the mirror gate down while na sits at zero, and XSD turns it off once the reference runs.
* XCK lifts st with vddr when the header closes, so wake-up does not wait for XSU to charge st.
XSU st vss vddr vddr sg13_lv_pmos w=0.15u l=20u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u ; weak pull-up, 0.2 to 0.5 uA
XSD st na vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half of XNA, outsinks XSU several times over
XSI vp st vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 13 to 36 uA, slews the mirror gate in about 10 ns
XCK vddr st cap_cmim w=5u l=5u ; 37 fF, three times the rest of st

* MIRRORS
* Keep fingers under about 10 um: a single 32 um finger of sg13_lv_pmos carries a quarter of its current.
XPB2 vb2 vp vddr vddr sg13_lv_pmos w={n_boost*wunit} l=1u ng=8 as={n_boost*wunit/8*(2*0.34u+3*0.38u)} ad={n_boost*wunit/8*0.38u*4} ps={2*(n_boost*wunit/8*5+2*0.34u+3*0.38u)} pd={(n_boost*wunit/8+0.38u)*8} ; n units in 10.5 um fingers
XPT vtail vp vddr vddr sg13_lv_pmos w={n_tail*wunit} l=1u ng=4 as={n_tail*wunit/4*(2*0.34u+0.38u)} ad={n_tail*wunit/4*0.38u*2} ps={2*(n_tail*wunit/4*3+2*0.34u+0.38u)} pd={(n_tail*wunit/4+0.38u)*4} ; n units in 9.6 um fingers
XPS vsink vp vddr vddr sg13_lv_pmos w={n_sink*wunit} l=1u ng=2 as={n_sink*wunit/2*2*0.34u} ad={n_sink*wunit/2*0.38u} ps={2*(n_sink*wunit/2*2+2*0.34u)} pd={(n_sink*wunit/2+0.38u)*2} ; n units in 7.2 um fingers

* MODE UNITS
* Each group's drains are joined and led through one PMOS switch to its line. The gates stay on
* vp, because switching the gates would move vp and the loop with it.
XPBM nbm vp vddr vddr sg13_lv_pmos w={n_boost_medium*wunit} l=1u ng=16 as={n_boost_medium*wunit/16*(2*0.34u+7*0.38u)} ad={n_boost_medium*wunit/16*0.38u*8} ps={2*(n_boost_medium*wunit/16*9+2*0.34u+7*0.38u)} pd={(n_boost_medium*wunit/16+0.38u)*16} ; M2 near twice its low-mode current, the noise lever at 85 C, in 8.7 um fingers since at 8 fingers of 17 um the added units gave no current
XSBM vb2 mmb nbm vddr sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=9.36u pd=12.72u ; under 50 mV at ss_cold, where vb2 leaves 0.45 V
XPTM ntm vp vddr vddr sg13_lv_pmos w={n_tail_medium*wunit} l=1u ng=2 as={n_tail_medium*wunit/2*2*0.34u} ad={n_tail_medium*wunit/2*0.38u} ps={2*(n_tail_medium*wunit/2*2+2*0.34u)} pd={(n_tail_medium*wunit/2+0.38u)*2} ; tail 10% up, as much as M3 keeps at ff_hot
XSTM vtail mmb ntm vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSM nsm vp vddr vddr sg13_lv_pmos w={n_sink_medium*wunit} l=1u ng=2 as={n_sink_medium*wunit/2*2*0.34u} ad={n_sink_medium*wunit/2*0.38u} ps={2*(n_sink_medium*wunit/2*2+2*0.34u)} pd={(n_sink_medium*wunit/2+0.38u)*2} ; sink 1.7 times, the follower's intercept
XSSM vsink mmb nsm vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPFM nfm vp vddr vddr sg13_lv_pmos w={n_buf_medium*wunit} l=1u ng=2 as={n_buf_medium*wunit/2*2*0.34u} ad={n_buf_medium*wunit/2*0.38u} ps={2*(n_buf_medium*wunit/2*2+2*0.34u)} pd={(n_buf_medium*wunit/2+0.38u)*2} ; lifts vbuf, so the sink keeps its headroom at ss_hot
XSFM vbuf mmb nfm vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBH nbh vp vddr vddr sg13_lv_pmos w={n_boost_high*wunit} l=1u ng=10 as={n_boost_high*wunit/10*(2*0.34u+4*0.38u)} ad={n_boost_high*wunit/10*0.38u*5} ps={2*(n_boost_high*wunit/10*6+2*0.34u+4*0.38u)} pd={(n_boost_high*wunit/10+0.38u)*10} ; M2 current further up in the high mode, 8.3 um fingers
XSBH vb2 mhb nbh vddr sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=9.36u pd=12.72u ; same as XSBM
XPSH nsh vp vddr vddr sg13_lv_pmos w={n_sink_high*wunit} l=1u ng=2 as={n_sink_high*wunit/2*2*0.34u} ad={n_sink_high*wunit/2*0.38u} ps={2*(n_sink_high*wunit/2*2+2*0.34u)} pd={(n_sink_high*wunit/2+0.38u)*2} ; sink 2.1 times, the follower's output resistance; 0.75 units, since the L 0.75 loop runs about 5% more current at ss_hot and 0.9 units left the sink 2 mV over its knee there
XSSH vsink mhb nsh vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPFH nfh vp vddr vddr sg13_lv_pmos w={n_buf_high*wunit} l=1u ng=2 as={n_buf_high*wunit/2*2*0.34u} ad={n_buf_high*wunit/2*0.38u} ps={2*(n_buf_high*wunit/2*2+2*0.34u)} pd={(n_buf_high*wunit/2+0.38u)*2} ; vbuf further up for the larger sink current
XSFH vbuf mhb nfh vddr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* REPLICAS
XR2A vb2 vb2 vss vss sg13_lv_nmos w=6.22u l=0.13u ng=1 as=2.115p ad=2.115p ps=13.12u pd=13.12u ; one finger of M2, 67 uA at tt in two
XR2B vb2 vb2 vss vss sg13_lv_nmos w=6.22u l=0.13u ng=1 as=2.115p ad=2.115p ps=13.12u pd=13.12u ; same as XR2A, two fingers for 1.6 um^2 and two draws of L
XRT1 vtail vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail at L 0.5 in three units of 1 um^2, kept 2 um wide because a 6 um tail finger lets the tail fall 9% at ss_cold
XRT2 vtail vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as XRT1
XRT3 vtail vtail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as XRT1
XRS vsink vsink vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sink at L 1, 1 um^2, since a 6 um sink finger would draw 70 uA for under 1% of the gain spread

* GATE LEVELS
* Each level is a Vgs replica plus a fixed share of (vddr - Vgs), which follows the source of the
* cascode M3. s1 then sits near the middle of the tail-to-M1 headroom window at every corner.
XTOP1 vddr vb1 vss rppd w=0.5u l=50u b=0 ; 26 kohm, with XBOT1 sets the s1 share
XBOT1 vb1 nd1 vss rppd w=0.5u l=50u b=0 ; 26 kohm, s1 shares the headroom between M1 and the tail at ss and 85 C
XR1 nd1 nd1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; M1 density at 11 uA, a divider current that keeps iddr under 0.2 mA at ff_hot
XTOPF vddr vbuf vss rppd w=0.5u l=32.7u b=0 ; 17 kohm, with XBOTF sets the rf_out share
XBOTF vbuf ndf vss rppd w=0.5u l=156u b=0 ; 80 kohm, the sink 50 mV over its knee at ss and 85 C
XRF ndf ndf vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; near the follower density at 7 uA
.ends bias_ref
