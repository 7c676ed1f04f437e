.subckt top a b
X1 a b half
.ends
.subckt half c b e
XQ1 c b e 0 npn13G2
.ends
