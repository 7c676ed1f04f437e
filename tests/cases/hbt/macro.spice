** hierarchy for the hbt_nodes tests
.include /nowhere/models.lib
.lib cornerHBT.lib hbt_typ

.SUBCKT TOP inp inn outp outn vdd vss
XP1 outp outn inp inn tail vss PAIR n=2
XT tail vss BIAS
XM1 outp vb vdd vdd sg13_hv_pmos w=1u l={ 2 * lmin } ng=1 m=1
C1 outp vss 10f
.ENDS

.subckt pair c1 c2 b1 b2 e sub PARAMS: n=1
XU1 c1 b1 e sub unit
* a comment between a line and its continuation
XU2 c2
+ b2 e sub unit $ second half
R1 c1 0 1k ; load
.ends pair

.subckt unit c b e sub
XQ c b ed sub npn13G2 Nx=1
XR ed e rsil w=0.5e-6 l=2e-6 b=0
.ends

.subckt bias out sub
XQM m m emid sub npn13G2 Nx=1
XR1 emid gnd rsil w=0.5e-6 l=2e-6 b=0
XQB out m gnd sub NPN13G2
XI m x vdd_logic 0 sg13g2_inv_1
Q9 x m gnd qlateral
I1 0 m 10u
.ends
