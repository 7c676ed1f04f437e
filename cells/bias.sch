v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirrors from iref, feeds of the trim array: Widlar cell, master and switch rail, cascode gate biases} 0 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -190 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -400 -160 0 0 {name=p4 lab=ce}
C {devices/opin.sym} -400 -130 0 0 {name=p5 lab=vgnc}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=vbpc}
C {devices/opin.sym} -400 -70 0 0 {name=p7 lab=vsw}
C {devices/opin.sym} -400 -40 0 0 {name=p8 lab=nct}
C {devices/iopin.sym} -400 -10 0 0 {name=p9 lab=vb}
C {devices/iopin.sym} -400 20 0 0 {name=p10 lab=vbw}
C {devices/iopin.sym} -400 50 0 0 {name=p11 lab=wc}
C {devices/opin.sym} -400 80 0 0 {name=p12 lab=ibc}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNCT l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=nct}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=nct}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {diode for the CMFB tail and the loads' quiet line, half the tail} 1160 45 0 0 0.2 0.2 {}
T {PMOS reference and sources} 0 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MPB0 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 lab=pb}
C {devices/lab_pin.sym} 20 280 0 1 {name=l23 lab=pb}
C {devices/lab_pin.sym} 20 250 0 1 {name=l24 lab=vdd}
T {PMOS reference diode, 20 uA} -40 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MPWI l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 280 250 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 320 280 0 1 {name=l27 lab=vbw}
C {devices/lab_pin.sym} 320 250 0 1 {name=l28 lab=vdd}
T {Widlar input, 24 uA} 260 295 0 0 0.2 0.2 {}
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
T {Widlar feeds, trim master and switch rail} 0 440 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MPW l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 880 500 0 0 {name=l54 lab=pw}
C {devices/lab_pin.sym} 920 530 0 1 {name=l55 lab=pw}
C {devices/lab_pin.sym} 920 500 0 1 {name=l56 lab=vdd}
T {Widlar output diode, about 12 uA, wide so that the mirror keeps a low saturation voltage} 860 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MPM l=2u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l58 lab=pw}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l59 lab=vb}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l60 lab=vdd}
T {x16: trim master current, 32 x I0, into the master diode at vb, so it keeps about 1.5 V at 3.0 V} 1160 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=MPCT l=2u w=81.8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l62 lab=pw}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l63 lab=nct}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l64 lab=vdd}
T {x4.09: into MNCT, half the CMFB tail, which then equals the two load replicas at balance; set by simulation} 1460 545 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1250 0 0 {name=MRB l=0.45u w=13.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
T {switch rail to the trim array and seven shifters} 1360 1045 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 500 0 0 {name=MPR l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l106 lab=pw}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l107 lab=vsw}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l108 lab=vdd}
T {x2: switch rail branch, 4 x I0, its own return through the array's replica} 1760 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1000 0 0 {name=CB1 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 970 0 1 {name=lcb1 lab=vgnc}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=lcb2 lab=vss}
T {1 pF bypass: a 0.5 V output step kicked the cascode gates, whose 30 ns recovery spoiled the settling} 1560 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 500 0 0 {name=MPIB l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l131 lab=pw}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l132 lab=ibc}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l133 lab=vdd}
T {x4: eight MPM fingers, 8 x I0, for the base current replicas} 2060 545 0 0 0.2 0.2 {}
