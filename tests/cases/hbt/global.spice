.global vdd_a
.subckt top out
X1 out inner
.ends
.subckt inner c
XQ1 vdd_a c GND 0 npn13G2
.ends
