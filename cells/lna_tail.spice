.subckt lna_tail s1 vtail vss
XMT s1 vtail vss vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; 0.4 mA, Vdsat near 0.2 V, short L for fast gate recharge
.ends lna_tail
