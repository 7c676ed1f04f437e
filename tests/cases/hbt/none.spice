.subckt top a b
R1 a b 1k
XM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
