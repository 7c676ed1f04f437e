.subckt top a b
XQ1 a b 0 0 npn13G2
X2 a b mystery
.ends
