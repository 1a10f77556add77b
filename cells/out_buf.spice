.subckt out_buf d1 rf_out vbuf vsink vdd vss

* LEVEL SHIFT
XCC3 gf d1 cap_cmim w=24.5u l=18u ; 0.66 pF, where the divider gain and the plate cost balance, bottom plate on d1 where a fF costs less than at gf
XRB3 vbuf gf vss rppd w=0.5u l=48u b=0 ; 25 kohm, 16 ns with Cc3

* DRAIN FILTER
XRD vdd dbuf vss rppd w=2u l=0.5u b=0 ; 100 ohm, 0.25 ns with XCD, part of vdd reaches rf_out past d1
XCDA dbuf vss cap_cmim w=29u l=29u ; 2.5 pF in two units, a low drain impedance for the follower
XCDB dbuf vss cap_cmim w=29u l=29u ; same as XCDA

* FOLLOWER
XMF dbuf gf rf_out vss sg13_lv_nmos w=36u l=0.13u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u ; narrower than gm alone asks, since every fF at gf costs about 0.05 dB through Cc3, and 4 fingers have a shorter gate strap than 6
XMS rf_out vsink vss vss sg13_lv_nmos w=36u l=1u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u ; 0.48 mA, the 150 fF load current at the intercept, L 1 to match its replica

.ends out_buf
