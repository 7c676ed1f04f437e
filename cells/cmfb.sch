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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=ME1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=ea}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=cms}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=et}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {error pair: narrow, since with 1 pF of compensation a wider pair left the loop 51 deg of margin} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=ME2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l13 lab=vcmfb}
C {devices/lab_pin.sym} 280 300 0 0 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 320 330 0 1 {name=l15 lab=et}
C {devices/lab_pin.sym} 320 300 0 1 {name=l16 lab=vss}
T {same as ME1} 260 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MPE1 l=0.6u w=11.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l18 lab=ea}
C {devices/lab_pin.sym} 620 330 0 1 {name=l19 lab=qa}
C {devices/lab_pin.sym} 620 300 0 1 {name=l20 lab=vdd}
T {dummy load, keeps the pair's drains equal} 560 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 550 0 0 {name=MPCE1 l=0.4u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 1 {name=l21 lab=qa}
C {devices/lab_pin.sym} 580 550 0 0 {name=l22 lab=vbpc}
C {devices/lab_pin.sym} 620 580 0 1 {name=l23 lab=ea}
C {devices/lab_pin.sym} 620 550 0 1 {name=l24 lab=vdd}
T {dummy cascode} 560 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MPE2 l=0.6u w=11.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 880 300 0 0 {name=l26 lab=vcmfb}
C {devices/lab_pin.sym} 920 330 0 1 {name=l27 lab=qb}
C {devices/lab_pin.sym} 920 300 0 1 {name=l28 lab=vdd}
T {one finger of MPL: the loads carry 8 times its current} 860 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 550 0 0 {name=MPCE2 l=0.4u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 520 0 1 {name=l29 lab=qb}
C {devices/lab_pin.sym} 880 550 0 0 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} 920 580 0 1 {name=l31 lab=vcmfb}
C {devices/lab_pin.sym} 920 550 0 1 {name=l32 lab=vdd}
T {one finger of MPC: MPE2 sees the drain voltage of MPL, so the ratio holds} 860 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 550 0 0 {name=MT l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 520 0 1 {name=l33 lab=et}
C {devices/lab_pin.sym} 130 550 0 0 {name=l34 lab=nct}
C {devices/lab_pin.sym} 170 580 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 170 550 0 1 {name=l36 lab=vss}
T {tail, mirrored from the trim master so it follows the OTA tail} 110 595 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 300 0 0 {name=CW1 m=1 value=20f}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l37 lab=cms}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l38 lab=vss}
T {sense node route} 1160 345 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 550 0 0 {name=CW2 m=1 value=40f}
C {devices/lab_pin.sym} 1200 520 0 1 {name=l39 lab=vcmfb}
C {devices/lab_pin.sym} 1200 580 0 1 {name=l40 lab=vss}
T {gate line to both loads} 1160 595 0 0 0.2 0.2 {}
