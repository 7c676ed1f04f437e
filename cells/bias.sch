v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirrors from iref, Widlar cell for the trim master, cascode gate biases} 0 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -190 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -400 -160 0 0 {name=p4 lab=ce}
C {devices/opin.sym} -400 -130 0 0 {name=p5 lab=vgnc}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=vbpc}
C {devices/opin.sym} -400 -70 0 0 {name=p7 lab=vsw}
C {devices/opin.sym} -400 -40 0 0 {name=p8 lab=nct}
T {NMOS reference and sinks} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference diode, 20 uA, long for matching} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MNPB l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=pb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {20 uA into the PMOS reference} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNBC l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=vbpc}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {10 uA through the cascode bias diode} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNLS l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=lss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {20 uA: follower plus shift branch} 860 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNCT l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=nct}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=nct}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {diode for the CMFB tail, same size as the tail} 1160 45 0 0 0.2 0.2 {}
T {PMOS reference and sources} 0 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MPB0 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 lab=pb}
C {devices/lab_pin.sym} 20 280 0 1 {name=l23 lab=pb}
C {devices/lab_pin.sym} 20 250 0 1 {name=l24 lab=vdd}
T {PMOS reference diode, 20 uA} -40 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MPWI l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 280 250 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 320 280 0 1 {name=l27 lab=vbw}
C {devices/lab_pin.sym} 320 250 0 1 {name=l28 lab=vdd}
T {Widlar input, 20 uA} 260 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=MPLS l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 580 250 0 0 {name=l30 lab=pb}
C {devices/lab_pin.sym} 620 280 0 1 {name=l31 lab=vgnc}
C {devices/lab_pin.sym} 620 250 0 1 {name=l32 lab=vdd}
T {10 uA for the cascode gate shift} 560 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=MPCB l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 880 250 0 0 {name=l34 lab=pb}
C {devices/lab_pin.sym} 920 280 0 1 {name=l35 lab=vcb}
C {devices/lab_pin.sym} 920 250 0 1 {name=l36 lab=vdd}
T {5 uA for the Widlar cascode bias} 860 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MPBC l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l38 lab=vbpc}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l39 lab=vbpc}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l40 lab=vdd}
T {weak diode: vbpc sits about 0.3 V plus one MPC Vsg below vdd} 1160 295 0 0 0.2 0.2 {}
T {Widlar cell: the master current is near PTAT over R_rsil} 0 440 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=QW1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l41 lab=vbw}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=vbw}
C {devices/lab_pin.sym} 20 530 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l44 lab=vss}
T {Widlar input diode, two units} -40 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MNCW l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l45 lab=pw}
C {devices/lab_pin.sym} 280 500 0 0 {name=l46 lab=vcb}
C {devices/lab_pin.sym} 320 530 0 1 {name=l47 lab=wc}
C {devices/lab_pin.sym} 320 500 0 1 {name=l48 lab=vss}
T {cascode: holds the Widlar collector near one Vbe, VCE about 0.6 V} 260 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MNCB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l49 lab=vcb}
C {devices/lab_pin.sym} 580 500 0 0 {name=l50 lab=vcb}
C {devices/lab_pin.sym} 620 530 0 1 {name=l51 lab=ncb}
C {devices/lab_pin.sym} 620 500 0 1 {name=l52 lab=vss}
T {Vgs of MNCW at its current density} 560 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MPW l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 880 500 0 0 {name=l54 lab=pw}
C {devices/lab_pin.sym} 920 530 0 1 {name=l55 lab=pw}
C {devices/lab_pin.sym} 920 500 0 1 {name=l56 lab=vdd}
T {Widlar output diode, about 12 uA} 860 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MPM l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l58 lab=pw}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l59 lab=vsw}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l60 lab=vdd}
T {x16: trim master current, 32 x I0} 1160 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=MPCT l=2u w=40.7u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l62 lab=pw}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l63 lab=nct}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l64 lab=vdd}
T {x4.07: CMFB tail equal to two load replicas at balance, set by simulation} 1460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 750 0 0 {name=QW2A model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 720 0 1 {name=l65 lab=wc}
C {devices/lab_pin.sym} -20 750 0 0 {name=l66 lab=vbw}
C {devices/lab_pin.sym} 20 780 0 1 {name=l67 lab=we}
C {devices/lab_pin.sym} 20 750 0 1 {name=l68 lab=vss}
T {24 units against 2: VT ln(12 x 20 uA / 12 uA) across R_W, with V_degen 0.56 V at 0 C and fast rsil so that a 4 sigma sample keeps 0.5 V} -40 795 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 150 750 0 0 {name=QW2B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 170 720 0 1 {name=l69 lab=wc}
C {devices/lab_pin.sym} 130 750 0 0 {name=l70 lab=vbw}
C {devices/lab_pin.sym} 170 780 0 1 {name=l71 lab=we}
C {devices/lab_pin.sym} 170 750 0 1 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 750 0 0 {name=QW2C model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 720 0 1 {name=l73 lab=wc}
C {devices/lab_pin.sym} 280 750 0 0 {name=l74 lab=vbw}
C {devices/lab_pin.sym} 320 780 0 1 {name=l75 lab=we}
C {devices/lab_pin.sym} 320 750 0 1 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 450 750 0 0 {name=QW2D model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 470 720 0 1 {name=l77 lab=wc}
C {devices/lab_pin.sym} 430 750 0 0 {name=l78 lab=vbw}
C {devices/lab_pin.sym} 470 780 0 1 {name=l79 lab=we}
C {devices/lab_pin.sym} 470 750 0 1 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 750 0 0 {name=QW2E model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 720 0 1 {name=l81 lab=wc}
C {devices/lab_pin.sym} 580 750 0 0 {name=l82 lab=vbw}
C {devices/lab_pin.sym} 620 780 0 1 {name=l83 lab=we}
C {devices/lab_pin.sym} 620 750 0 1 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 750 0 0 {name=QW2F model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 770 720 0 1 {name=l85 lab=wc}
C {devices/lab_pin.sym} 730 750 0 0 {name=l86 lab=vbw}
C {devices/lab_pin.sym} 770 780 0 1 {name=l87 lab=we}
C {devices/lab_pin.sym} 770 750 0 1 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 750 0 0 {name=QW2G model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 720 0 1 {name=l89 lab=wc}
C {devices/lab_pin.sym} 880 750 0 0 {name=l90 lab=vbw}
C {devices/lab_pin.sym} 920 780 0 1 {name=l91 lab=we}
C {devices/lab_pin.sym} 920 750 0 1 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1050 750 0 0 {name=QW2H model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1070 720 0 1 {name=l93 lab=wc}
C {devices/lab_pin.sym} 1030 750 0 0 {name=l94 lab=vbw}
C {devices/lab_pin.sym} 1070 780 0 1 {name=l95 lab=we}
C {devices/lab_pin.sym} 1070 750 0 1 {name=l96 lab=vss}
C {sg13g2_pr/rsil.sym} 0 1000 0 0 {name=RW1 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=l97 lab=we}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l98 lab=rw}
T {R_W is two trim units, so V_degen is 8 VT ln(ratio), near PTAT and free of the rsil corner} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 1000 0 0 {name=RW2 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 970 0 1 {name=l99 lab=rw}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l100 lab=vss}
T {second unit} 260 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 1000 0 0 {name=QCB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 970 0 1 {name=l101 lab=ncb}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l102 lab=ncb}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l104 lab=vss}
T {one Vbe under the cascode bias diode} 560 1045 0 0 0.2 0.2 {}
T {NMOS cascode gate: ce + 0.35 V + Vgs(MNC)} 0 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1250 0 0 {name=MLS l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l106 lab=ce}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l107 lab=lss}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l108 lab=vss}
T {follower: ce is sensed by this gate only} -40 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1250 0 0 {name=MRA l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1220 0 1 {name=l109 lab=lsj}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l110 lab=lsj}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l111 lab=lss}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l112 lab=vss}
T {copy of MLS at the same current, so lsj sits near ce} 260 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1250 0 0 {name=RT w=0.5e-6 l=67.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1220 0 1 {name=l113 lab=lsh}
C {devices/lab_pin.sym} 600 1280 0 1 {name=l114 lab=lsj}
T {35 kohm at 10 uA: 0.35 V of pair VCE} 560 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1250 0 0 {name=MRB l=0.45u w=2.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1220 0 1 {name=l115 lab=vgnc}
C {devices/lab_pin.sym} 880 1250 0 0 {name=l116 lab=vgnc}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l117 lab=lsh}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l118 lab=vss}
T {MNC at 1/20 of its width and current: one MNC Vgs, body effect included} 860 1295 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1000 0 0 {name=CW1 m=1 value=30f}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l119 lab=vgnc}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l120 lab=vss}
T {gate line to both cascodes} 1160 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1000 0 0 {name=CW2 m=1 value=30f}
C {devices/lab_pin.sym} 1400 970 0 1 {name=l121 lab=vsw}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=l122 lab=vss}
T {master feed into the trim array} 1360 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 500 0 0 {name=QW1B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} -280 470 0 1 {name=l200 lab=vbw}
C {devices/lab_pin.sym} -320 500 0 0 {name=l201 lab=vbw}
C {devices/lab_pin.sym} -280 530 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} -280 500 0 1 {name=l203 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=QW2I model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l204 lab=wc}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l205 lab=vbw}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l206 lab=we}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l207 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 1500 0 0 {name=QW2J model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 170 1470 0 1 {name=l208 lab=wc}
C {devices/lab_pin.sym} 130 1500 0 0 {name=l209 lab=vbw}
C {devices/lab_pin.sym} 170 1530 0 1 {name=l210 lab=we}
C {devices/lab_pin.sym} 170 1500 0 1 {name=l211 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1500 0 0 {name=QW2K model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l212 lab=wc}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l213 lab=vbw}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l214 lab=we}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l215 lab=vss}
C {sg13g2_pr/npn13G2.sym} 450 1500 0 0 {name=QW2L model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 470 1470 0 1 {name=l216 lab=wc}
C {devices/lab_pin.sym} 430 1500 0 0 {name=l217 lab=vbw}
C {devices/lab_pin.sym} 470 1530 0 1 {name=l218 lab=we}
C {devices/lab_pin.sym} 470 1500 0 1 {name=l219 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=QW2M model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l220 lab=wc}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l221 lab=vbw}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l222 lab=we}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l223 lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 1500 0 0 {name=QW2N model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 770 1470 0 1 {name=l224 lab=wc}
C {devices/lab_pin.sym} 730 1500 0 0 {name=l225 lab=vbw}
C {devices/lab_pin.sym} 770 1530 0 1 {name=l226 lab=we}
C {devices/lab_pin.sym} 770 1500 0 1 {name=l227 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1500 0 0 {name=QW2O model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l228 lab=wc}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l229 lab=vbw}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l230 lab=we}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l231 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1050 1500 0 0 {name=QW2P model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1070 1470 0 1 {name=l232 lab=wc}
C {devices/lab_pin.sym} 1030 1500 0 0 {name=l233 lab=vbw}
C {devices/lab_pin.sym} 1070 1530 0 1 {name=l234 lab=we}
C {devices/lab_pin.sym} 1070 1500 0 1 {name=l235 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1650 0 0 {name=QW2Q model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l236 lab=wc}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l237 lab=vbw}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l238 lab=we}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l239 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 1650 0 0 {name=QW2R model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 170 1620 0 1 {name=l240 lab=wc}
C {devices/lab_pin.sym} 130 1650 0 0 {name=l241 lab=vbw}
C {devices/lab_pin.sym} 170 1680 0 1 {name=l242 lab=we}
C {devices/lab_pin.sym} 170 1650 0 1 {name=l243 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1650 0 0 {name=QW2S model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 1620 0 1 {name=l244 lab=wc}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l245 lab=vbw}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l246 lab=we}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l247 lab=vss}
C {sg13g2_pr/npn13G2.sym} 450 1650 0 0 {name=QW2T model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 470 1620 0 1 {name=l248 lab=wc}
C {devices/lab_pin.sym} 430 1650 0 0 {name=l249 lab=vbw}
C {devices/lab_pin.sym} 470 1680 0 1 {name=l250 lab=we}
C {devices/lab_pin.sym} 470 1650 0 1 {name=l251 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1650 0 0 {name=QW2U model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 1620 0 1 {name=l252 lab=wc}
C {devices/lab_pin.sym} 580 1650 0 0 {name=l253 lab=vbw}
C {devices/lab_pin.sym} 620 1680 0 1 {name=l254 lab=we}
C {devices/lab_pin.sym} 620 1650 0 1 {name=l255 lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 1650 0 0 {name=QW2V model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 770 1620 0 1 {name=l256 lab=wc}
C {devices/lab_pin.sym} 730 1650 0 0 {name=l257 lab=vbw}
C {devices/lab_pin.sym} 770 1680 0 1 {name=l258 lab=we}
C {devices/lab_pin.sym} 770 1650 0 1 {name=l259 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1650 0 0 {name=QW2W model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 1620 0 1 {name=l260 lab=wc}
C {devices/lab_pin.sym} 880 1650 0 0 {name=l261 lab=vbw}
C {devices/lab_pin.sym} 920 1680 0 1 {name=l262 lab=we}
C {devices/lab_pin.sym} 920 1650 0 1 {name=l263 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1050 1650 0 0 {name=QW2X model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1070 1620 0 1 {name=l264 lab=wc}
C {devices/lab_pin.sym} 1030 1650 0 0 {name=l265 lab=vbw}
C {devices/lab_pin.sym} 1070 1680 0 1 {name=l266 lab=we}
C {devices/lab_pin.sym} 1070 1650 0 1 {name=l267 lab=vss}
T {Widlar output units, continued} -40 1430 0 0 0.2 0.2 {}
