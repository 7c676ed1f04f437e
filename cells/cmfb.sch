v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resistive common-mode sense and NMOS error pair; vcmfb drives the PMOS loads} 0 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -190 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -400 -160 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -130 0 0 {name=p5 lab=vcm}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=vcmfb}
C {devices/ipin.sym} -400 -70 0 0 {name=p7 lab=vbpc}
C {devices/ipin.sym} -400 -40 0 0 {name=p8 lab=nct}
C {devices/opin.sym} -400 -10 0 0 {name=p9 lab=vbpl}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RS1 w=0.5e-6 l=676e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=cms}
T {2 Mohm sense, well above the cascode output resistance so the gain holds} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RS2 w=0.5e-6 l=676e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=outn}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=cms}
T {same as RS1} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CS1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} 600 30 0 1 {name=l6 lab=cms}
T {100 fF feedforward: the sense pole stays out of the loop} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CS2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} 900 30 0 1 {name=l8 lab=cms}
T {same as CS1} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=ME1 l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=ea}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=cms}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=et}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {error pair, 40 um: its offset sets the outputs' common-mode spread. One finger, since with four the common-mode loop bench lost its operating point at some supplies near 3.0 V and 100 C} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=ME2 l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l13 lab=vcmfb}
C {devices/lab_pin.sym} 280 300 0 0 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 320 330 0 1 {name=l15 lab=et}
C {devices/lab_pin.sym} 320 300 0 1 {name=l16 lab=vss}
T {same as ME1} 260 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MPE1 l=0.6u w=3.375u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l18 lab=ea}
C {devices/lab_pin.sym} 620 330 0 1 {name=l19 lab=qa}
C {devices/lab_pin.sym} 620 300 0 1 {name=l20 lab=vdd}
T {dummy load, with MPEQ1 a copy of MPE2 and MPEQ2, keeps the pair's drains equal} 560 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 550 0 0 {name=MPCE1 l=0.4u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 1 {name=l21 lab=qa}
C {devices/lab_pin.sym} 580 550 0 0 {name=l22 lab=vbpc}
C {devices/lab_pin.sym} 620 580 0 1 {name=l23 lab=ea}
C {devices/lab_pin.sym} 620 550 0 1 {name=l24 lab=vdd}
T {dummy cascode} 560 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MPE2 l=0.6u w=3.375u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 880 300 0 0 {name=l26 lab=vcmfb}
C {devices/lab_pin.sym} 920 330 0 1 {name=l27 lab=qb}
C {devices/lab_pin.sym} 920 300 0 1 {name=l28 lab=vdd}
T {one finger of MPL: with MPEQ2 a quarter of one load, so the loads carry 8 times the replica's current whatever vbpl sets} 860 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 550 0 0 {name=MPCE2 l=0.4u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 520 0 1 {name=l29 lab=qb}
C {devices/lab_pin.sym} 880 550 0 0 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} 920 580 0 1 {name=l31 lab=vcmfb}
C {devices/lab_pin.sym} 920 550 0 1 {name=l32 lab=vdd}
T {a quarter of MPC: the replica sees the drain voltage of the loads, so the ratio holds} 860 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 550 0 0 {name=MT l=4u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 520 0 1 {name=l33 lab=et}
C {devices/lab_pin.sym} 130 550 0 0 {name=l34 lab=nct}
C {devices/lab_pin.sym} 170 580 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 170 550 0 1 {name=l36 lab=vss}
T {tail, twice MNCT, mirrored from the trim master so it follows the OTA tail; long, since its error over the pair's gm is an output common-mode offset} 110 595 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 300 0 0 {name=CW1 m=1 value=20f}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l37 lab=cms}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l38 lab=vss}
T {sense node route} 1160 345 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 550 0 0 {name=CW2 m=1 value=40f}
C {devices/lab_pin.sym} 1200 520 0 1 {name=l39 lab=vcmfb}
C {devices/lab_pin.sym} 1200 580 0 1 {name=l40 lab=vss}
T {gate line to both loads} 1160 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MPEQ1 l=3u w=95.625u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l42 lab=vbpl}
C {devices/lab_pin.sym} 620 830 0 1 {name=l43 lab=qa}
C {devices/lab_pin.sym} 620 800 0 1 {name=l44 lab=vdd}
T {same as MPEQ2} 560 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=MPEQ2 l=3u w=95.625u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l46 lab=vbpl}
C {devices/lab_pin.sym} 920 830 0 1 {name=l47 lab=qb}
C {devices/lab_pin.sym} 920 800 0 1 {name=l48 lab=vdd}
T {four fingers of MPLQ, beside MPE2 in the replica} 860 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=MPQ l=3u w=95.625u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l50 lab=vbpl}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l51 lab=vbpl}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l52 lab=vdd}
T {quiet line for the loads' fixed parts: a diode like MPEQ2, no loop through it; the fixed parts' gates hold some 7 pF on it} 1460 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 550 0 0 {name=MNQ l=4u w=17u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l53 lab=vbpl}
C {devices/lab_pin.sym} 1480 550 0 0 {name=l54 lab=nct}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l56 lab=vss}
T {0.85 of MNCT: the fixed parts carry 85 % of the pair's current, so they follow the tail as MT does} 1460 595 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 300 0 0 {name=CW3 m=1 value=40f}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l57 lab=vbpl}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l58 lab=vss}
T {gate line to both fixed parts} 1760 345 0 0 0.2 0.2 {}
