.subckt lna_tail s1 vtail vss
XMT s1 vtail vss vss sg13_lv_nmos w=72u l=0.5u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u ; 0.43 mA, wide for Vdsat near 0.16 V at 1.08 V, L 0.5 for fast gate recharge
.ends lna_tail
