.subckt top a b
XQ1 a b 0 0 npn13G2
Q2 a b 0 npn13G2
.ends
