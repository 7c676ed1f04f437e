v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm: clk high evaluates, clk low precharges; the NAND latch holds the decision (outp high when inp was above inn)} -600 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1000 -450 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1000 -420 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1000 -390 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -1000 -360 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -1000 -330 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -1000 -300 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -1000 -270 0 0 {name=p7 lab=outn}
T {latch} -600 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -150 0 0 {name=M7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -180 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -620 -150 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} -580 -120 0 1 {name=l3 lab=xa}
C {devices/lab_pin.sym} -580 -150 0 1 {name=l4 lab=vdd}
T {precharge while clk is low} -640 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -150 0 0 {name=M5 l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -180 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l6 lab=xb}
C {devices/lab_pin.sym} -280 -120 0 1 {name=l7 lab=xa}
C {devices/lab_pin.sym} -280 -150 0 1 {name=l8 lab=vdd}
T {PMOS latch pair} -340 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=M6 l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l10 lab=xa}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l11 lab=xb}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l12 lab=vdd}
T {same as M5} 260 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=M8 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l15 lab=xb}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l16 lab=vdd}
T {same as M7} 560 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=M3 l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l17 lab=xa}
C {devices/lab_pin.sym} -320 100 0 0 {name=l18 lab=xb}
C {devices/lab_pin.sym} -280 130 0 1 {name=l19 lab=dip}
C {devices/lab_pin.sym} -280 100 0 1 {name=l20 lab=vss}
T {NMOS latch pair} -340 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M4 l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l21 lab=xb}
C {devices/lab_pin.sym} 280 100 0 0 {name=l22 lab=xa}
C {devices/lab_pin.sym} 320 130 0 1 {name=l23 lab=din}
C {devices/lab_pin.sym} 320 100 0 1 {name=l24 lab=vss}
T {same as M3} 260 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 100 0 0 {name=M9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 70 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -620 100 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} -580 130 0 1 {name=l27 lab=dip}
C {devices/lab_pin.sym} -580 100 0 1 {name=l28 lab=vdd}
T {precharges the pair drain, so no decision is remembered} -640 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=M10 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 580 100 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 620 130 0 1 {name=l31 lab=din}
C {devices/lab_pin.sym} 620 100 0 1 {name=l32 lab=vdd}
T {same as M9} 560 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 300 0 0 {name=M1 l=1.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 1 {name=l33 lab=dip}
C {devices/lab_pin.sym} -320 300 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} -280 330 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} -280 300 0 1 {name=l36 lab=vss}
T {30 um2 of gate: pair sigma near 1.8 mV of the 3 mV budget} -340 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M2 l=1.5u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l37 lab=din}
C {devices/lab_pin.sym} 280 300 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 320 330 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 320 300 0 1 {name=l40 lab=vss}
T {same as M1} 260 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 20 530 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l44 lab=vss}
T {weak tail: a slow discharge integrates longer, so the latch pairs add little offset} -40 545 0 0 0.2 0.2 {}
T {buffers keep the latch state off xa and xb, which gave hysteresis} 900 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -150 0 0 {name=M11 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l46 lab=xa}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l47 lab=ya}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l48 lab=vdd}
T {small, equal load on xa and xb} 860 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l49 lab=ya}
C {devices/lab_pin.sym} 880 100 0 0 {name=l50 lab=xa}
C {devices/lab_pin.sym} 920 130 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -150 0 0 {name=M13 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l54 lab=ya}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l55 lab=za}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l57 lab=za}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l58 lab=ya}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=M15 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 880 300 0 0 {name=l62 lab=xb}
C {devices/lab_pin.sym} 920 330 0 1 {name=l63 lab=yb}
C {devices/lab_pin.sym} 920 300 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 550 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 520 0 1 {name=l65 lab=yb}
C {devices/lab_pin.sym} 880 550 0 0 {name=l66 lab=xb}
C {devices/lab_pin.sym} 920 580 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 920 550 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 300 0 0 {name=M17 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l70 lab=yb}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l71 lab=zb}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 550 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 520 0 1 {name=l73 lab=zb}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l74 lab=yb}
C {devices/lab_pin.sym} 1120 580 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1120 550 0 1 {name=l76 lab=vss}
T {NAND SR latch: za low sets outp, zb low sets outn, both high holds} 1400 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -150 0 0 {name=M19 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l78 lab=za}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l79 lab=outp}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l80 lab=vdd}
T {minimum-size gates, the load is one level_down} 1360 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -150 0 0 {name=M20 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l82 lab=outn}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l83 lab=outp}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=M21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l85 lab=outp}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l86 lab=za}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l87 lab=sp}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l89 lab=sp}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l90 lab=outn}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=M23 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l94 lab=zb}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l95 lab=outn}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=M24 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l98 lab=outp}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l99 lab=outn}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 550 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l101 lab=outn}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l102 lab=zb}
C {devices/lab_pin.sym} 1420 580 0 1 {name=l103 lab=sn}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 550 0 0 {name=M26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l105 lab=sn}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l106 lab=outp}
C {devices/lab_pin.sym} 1620 580 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l108 lab=vss}
