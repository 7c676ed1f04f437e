v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_pair: typed out by cells/input_pair.tcl, edit that script} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=c1}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=c2}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=e1}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=e2}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=ce}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
T {32 separate Nx=1 units a side: the kit draws one 10 % area spread per instance, so the offset sigma falls as 1/sqrt(32)} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=c1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=b1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=e1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q2_0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l13 lab=c2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=b2}
C {devices/lab_pin.sym} 20 430 0 1 {name=l15 lab=e2}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l17 lab=c1}
C {devices/lab_pin.sym} 100 0 0 0 {name=l18 lab=b1}
C {devices/lab_pin.sym} 140 30 0 1 {name=l19 lab=e1}
C {devices/lab_pin.sym} 140 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 400 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 140 370 0 1 {name=l21 lab=c2}
C {devices/lab_pin.sym} 100 400 0 0 {name=l22 lab=b2}
C {devices/lab_pin.sym} 140 430 0 1 {name=l23 lab=e2}
C {devices/lab_pin.sym} 140 400 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l25 lab=c1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l26 lab=b1}
C {devices/lab_pin.sym} 260 30 0 1 {name=l27 lab=e1}
C {devices/lab_pin.sym} 260 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 400 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 260 370 0 1 {name=l29 lab=c2}
C {devices/lab_pin.sym} 220 400 0 0 {name=l30 lab=b2}
C {devices/lab_pin.sym} 260 430 0 1 {name=l31 lab=e2}
C {devices/lab_pin.sym} 260 400 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l33 lab=c1}
C {devices/lab_pin.sym} 340 0 0 0 {name=l34 lab=b1}
C {devices/lab_pin.sym} 380 30 0 1 {name=l35 lab=e1}
C {devices/lab_pin.sym} 380 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 400 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 380 370 0 1 {name=l37 lab=c2}
C {devices/lab_pin.sym} 340 400 0 0 {name=l38 lab=b2}
C {devices/lab_pin.sym} 380 430 0 1 {name=l39 lab=e2}
C {devices/lab_pin.sym} 380 400 0 1 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l41 lab=c1}
C {devices/lab_pin.sym} 460 0 0 0 {name=l42 lab=b1}
C {devices/lab_pin.sym} 500 30 0 1 {name=l43 lab=e1}
C {devices/lab_pin.sym} 500 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 400 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 500 370 0 1 {name=l45 lab=c2}
C {devices/lab_pin.sym} 460 400 0 0 {name=l46 lab=b2}
C {devices/lab_pin.sym} 500 430 0 1 {name=l47 lab=e2}
C {devices/lab_pin.sym} 500 400 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l49 lab=c1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l50 lab=b1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l51 lab=e1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 370 0 1 {name=l53 lab=c2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l54 lab=b2}
C {devices/lab_pin.sym} 620 430 0 1 {name=l55 lab=e2}
C {devices/lab_pin.sym} 620 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l57 lab=c1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l58 lab=b1}
C {devices/lab_pin.sym} 740 30 0 1 {name=l59 lab=e1}
C {devices/lab_pin.sym} 740 0 0 1 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 370 0 1 {name=l61 lab=c2}
C {devices/lab_pin.sym} 700 400 0 0 {name=l62 lab=b2}
C {devices/lab_pin.sym} 740 430 0 1 {name=l63 lab=e2}
C {devices/lab_pin.sym} 740 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l65 lab=c1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l66 lab=b1}
C {devices/lab_pin.sym} 860 30 0 1 {name=l67 lab=e1}
C {devices/lab_pin.sym} 860 0 0 1 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 400 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 370 0 1 {name=l69 lab=c2}
C {devices/lab_pin.sym} 820 400 0 0 {name=l70 lab=b2}
C {devices/lab_pin.sym} 860 430 0 1 {name=l71 lab=e2}
C {devices/lab_pin.sym} 860 400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l73 lab=c1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l74 lab=b1}
C {devices/lab_pin.sym} 980 30 0 1 {name=l75 lab=e1}
C {devices/lab_pin.sym} 980 0 0 1 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 400 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 370 0 1 {name=l77 lab=c2}
C {devices/lab_pin.sym} 940 400 0 0 {name=l78 lab=b2}
C {devices/lab_pin.sym} 980 430 0 1 {name=l79 lab=e2}
C {devices/lab_pin.sym} 980 400 0 1 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=Q1_9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l81 lab=c1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l82 lab=b1}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l83 lab=e1}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 400 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l85 lab=c2}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l86 lab=b2}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l87 lab=e2}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1_10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l89 lab=c1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l90 lab=b1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l91 lab=e1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l93 lab=c2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l94 lab=b2}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l95 lab=e2}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 0 0 0 {name=Q1_11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l97 lab=c1}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l98 lab=b1}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l99 lab=e1}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 400 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l101 lab=c2}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l102 lab=b2}
C {devices/lab_pin.sym} 1340 430 0 1 {name=l103 lab=e2}
C {devices/lab_pin.sym} 1340 400 0 1 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=Q1_12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l105 lab=c1}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l106 lab=b1}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l107 lab=e1}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 400 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l109 lab=c2}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l110 lab=b2}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l111 lab=e2}
C {devices/lab_pin.sym} 1460 400 0 1 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 0 0 0 {name=Q1_13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l113 lab=c1}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l114 lab=b1}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l115 lab=e1}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 400 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l117 lab=c2}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l118 lab=b2}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l119 lab=e2}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q1_14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l121 lab=c1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l122 lab=b1}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l123 lab=e1}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 400 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l125 lab=c2}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l126 lab=b2}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l127 lab=e2}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q1_15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l129 lab=c1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l130 lab=b1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l131 lab=e1}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l133 lab=c2}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l134 lab=b2}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l135 lab=e2}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 150 0 0 {name=Q1_16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l137 lab=c1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l138 lab=b1}
C {devices/lab_pin.sym} 20 180 0 1 {name=l139 lab=e1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 550 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 520 0 1 {name=l141 lab=c2}
C {devices/lab_pin.sym} -20 550 0 0 {name=l142 lab=b2}
C {devices/lab_pin.sym} 20 580 0 1 {name=l143 lab=e2}
C {devices/lab_pin.sym} 20 550 0 1 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 150 0 0 {name=Q1_17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 140 120 0 1 {name=l145 lab=c1}
C {devices/lab_pin.sym} 100 150 0 0 {name=l146 lab=b1}
C {devices/lab_pin.sym} 140 180 0 1 {name=l147 lab=e1}
C {devices/lab_pin.sym} 140 150 0 1 {name=l148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 550 0 0 {name=Q2_17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 140 520 0 1 {name=l149 lab=c2}
C {devices/lab_pin.sym} 100 550 0 0 {name=l150 lab=b2}
C {devices/lab_pin.sym} 140 580 0 1 {name=l151 lab=e2}
C {devices/lab_pin.sym} 140 550 0 1 {name=l152 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 150 0 0 {name=Q1_18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 260 120 0 1 {name=l153 lab=c1}
C {devices/lab_pin.sym} 220 150 0 0 {name=l154 lab=b1}
C {devices/lab_pin.sym} 260 180 0 1 {name=l155 lab=e1}
C {devices/lab_pin.sym} 260 150 0 1 {name=l156 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 550 0 0 {name=Q2_18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 260 520 0 1 {name=l157 lab=c2}
C {devices/lab_pin.sym} 220 550 0 0 {name=l158 lab=b2}
C {devices/lab_pin.sym} 260 580 0 1 {name=l159 lab=e2}
C {devices/lab_pin.sym} 260 550 0 1 {name=l160 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 150 0 0 {name=Q1_19 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 380 120 0 1 {name=l161 lab=c1}
C {devices/lab_pin.sym} 340 150 0 0 {name=l162 lab=b1}
C {devices/lab_pin.sym} 380 180 0 1 {name=l163 lab=e1}
C {devices/lab_pin.sym} 380 150 0 1 {name=l164 lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 550 0 0 {name=Q2_19 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 380 520 0 1 {name=l165 lab=c2}
C {devices/lab_pin.sym} 340 550 0 0 {name=l166 lab=b2}
C {devices/lab_pin.sym} 380 580 0 1 {name=l167 lab=e2}
C {devices/lab_pin.sym} 380 550 0 1 {name=l168 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 150 0 0 {name=Q1_20 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 500 120 0 1 {name=l169 lab=c1}
C {devices/lab_pin.sym} 460 150 0 0 {name=l170 lab=b1}
C {devices/lab_pin.sym} 500 180 0 1 {name=l171 lab=e1}
C {devices/lab_pin.sym} 500 150 0 1 {name=l172 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 550 0 0 {name=Q2_20 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 500 520 0 1 {name=l173 lab=c2}
C {devices/lab_pin.sym} 460 550 0 0 {name=l174 lab=b2}
C {devices/lab_pin.sym} 500 580 0 1 {name=l175 lab=e2}
C {devices/lab_pin.sym} 500 550 0 1 {name=l176 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 150 0 0 {name=Q1_21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 120 0 1 {name=l177 lab=c1}
C {devices/lab_pin.sym} 580 150 0 0 {name=l178 lab=b1}
C {devices/lab_pin.sym} 620 180 0 1 {name=l179 lab=e1}
C {devices/lab_pin.sym} 620 150 0 1 {name=l180 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 550 0 0 {name=Q2_21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 520 0 1 {name=l181 lab=c2}
C {devices/lab_pin.sym} 580 550 0 0 {name=l182 lab=b2}
C {devices/lab_pin.sym} 620 580 0 1 {name=l183 lab=e2}
C {devices/lab_pin.sym} 620 550 0 1 {name=l184 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 150 0 0 {name=Q1_22 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 120 0 1 {name=l185 lab=c1}
C {devices/lab_pin.sym} 700 150 0 0 {name=l186 lab=b1}
C {devices/lab_pin.sym} 740 180 0 1 {name=l187 lab=e1}
C {devices/lab_pin.sym} 740 150 0 1 {name=l188 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 550 0 0 {name=Q2_22 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 520 0 1 {name=l189 lab=c2}
C {devices/lab_pin.sym} 700 550 0 0 {name=l190 lab=b2}
C {devices/lab_pin.sym} 740 580 0 1 {name=l191 lab=e2}
C {devices/lab_pin.sym} 740 550 0 1 {name=l192 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 150 0 0 {name=Q1_23 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 120 0 1 {name=l193 lab=c1}
C {devices/lab_pin.sym} 820 150 0 0 {name=l194 lab=b1}
C {devices/lab_pin.sym} 860 180 0 1 {name=l195 lab=e1}
C {devices/lab_pin.sym} 860 150 0 1 {name=l196 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 550 0 0 {name=Q2_23 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 860 520 0 1 {name=l197 lab=c2}
C {devices/lab_pin.sym} 820 550 0 0 {name=l198 lab=b2}
C {devices/lab_pin.sym} 860 580 0 1 {name=l199 lab=e2}
C {devices/lab_pin.sym} 860 550 0 1 {name=l200 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 150 0 0 {name=Q1_24 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 120 0 1 {name=l201 lab=c1}
C {devices/lab_pin.sym} 940 150 0 0 {name=l202 lab=b1}
C {devices/lab_pin.sym} 980 180 0 1 {name=l203 lab=e1}
C {devices/lab_pin.sym} 980 150 0 1 {name=l204 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 550 0 0 {name=Q2_24 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 980 520 0 1 {name=l205 lab=c2}
C {devices/lab_pin.sym} 940 550 0 0 {name=l206 lab=b2}
C {devices/lab_pin.sym} 980 580 0 1 {name=l207 lab=e2}
C {devices/lab_pin.sym} 980 550 0 1 {name=l208 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 150 0 0 {name=Q1_25 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1100 120 0 1 {name=l209 lab=c1}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l210 lab=b1}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l211 lab=e1}
C {devices/lab_pin.sym} 1100 150 0 1 {name=l212 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 550 0 0 {name=Q2_25 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l213 lab=c2}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l214 lab=b2}
C {devices/lab_pin.sym} 1100 580 0 1 {name=l215 lab=e2}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l216 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 150 0 0 {name=Q1_26 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l217 lab=c1}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l218 lab=b1}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l219 lab=e1}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l220 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 550 0 0 {name=Q2_26 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l221 lab=c2}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l222 lab=b2}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l223 lab=e2}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l224 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 150 0 0 {name=Q1_27 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1340 120 0 1 {name=l225 lab=c1}
C {devices/lab_pin.sym} 1300 150 0 0 {name=l226 lab=b1}
C {devices/lab_pin.sym} 1340 180 0 1 {name=l227 lab=e1}
C {devices/lab_pin.sym} 1340 150 0 1 {name=l228 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 550 0 0 {name=Q2_27 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1340 520 0 1 {name=l229 lab=c2}
C {devices/lab_pin.sym} 1300 550 0 0 {name=l230 lab=b2}
C {devices/lab_pin.sym} 1340 580 0 1 {name=l231 lab=e2}
C {devices/lab_pin.sym} 1340 550 0 1 {name=l232 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 150 0 0 {name=Q1_28 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1460 120 0 1 {name=l233 lab=c1}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l234 lab=b1}
C {devices/lab_pin.sym} 1460 180 0 1 {name=l235 lab=e1}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l236 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 550 0 0 {name=Q2_28 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1460 520 0 1 {name=l237 lab=c2}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l238 lab=b2}
C {devices/lab_pin.sym} 1460 580 0 1 {name=l239 lab=e2}
C {devices/lab_pin.sym} 1460 550 0 1 {name=l240 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 150 0 0 {name=Q1_29 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l241 lab=c1}
C {devices/lab_pin.sym} 1540 150 0 0 {name=l242 lab=b1}
C {devices/lab_pin.sym} 1580 180 0 1 {name=l243 lab=e1}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l244 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 550 0 0 {name=Q2_29 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l245 lab=c2}
C {devices/lab_pin.sym} 1540 550 0 0 {name=l246 lab=b2}
C {devices/lab_pin.sym} 1580 580 0 1 {name=l247 lab=e2}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l248 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 150 0 0 {name=Q1_30 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 120 0 1 {name=l249 lab=c1}
C {devices/lab_pin.sym} 1660 150 0 0 {name=l250 lab=b1}
C {devices/lab_pin.sym} 1700 180 0 1 {name=l251 lab=e1}
C {devices/lab_pin.sym} 1700 150 0 1 {name=l252 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 550 0 0 {name=Q2_30 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l253 lab=c2}
C {devices/lab_pin.sym} 1660 550 0 0 {name=l254 lab=b2}
C {devices/lab_pin.sym} 1700 580 0 1 {name=l255 lab=e2}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l256 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 150 0 0 {name=Q1_31 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l257 lab=c1}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l258 lab=b1}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l259 lab=e1}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l260 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 550 0 0 {name=Q2_31 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l261 lab=c2}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l262 lab=b2}
C {devices/lab_pin.sym} 1820 580 0 1 {name=l263 lab=e2}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l264 lab=vss}
C {sg13g2_pr/rppd.sym} -300 600 0 0 {name=RB1 w=4e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 570 0 1 {name=l265 lab=inp}
C {devices/lab_pin.sym} -300 630 0 1 {name=l266 lab=b1}
T {225 ohm typical: with the pair's input capacitance it set the second pole at 450 ohm; (3.6 V - 0.85 V) / 2 R = 6.1 mA at full overload} -340 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 750 0 0 {name=RB2 w=4e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 720 0 1 {name=l267 lab=inn}
C {devices/lab_pin.sym} -300 780 0 1 {name=l268 lab=b2}
T {same geometry as RB1, so base current causes no offset} -340 795 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QP0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l269 lab=b1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l270 lab=b1}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l271 lab=b2}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l272 lab=vss}
T {clamp b1 above b2: four Nx=1 units share up to 6.1 mA, 1.5 mA each} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 200 0 0 {name=QN0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l273 lab=b2}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l274 lab=b2}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l275 lab=b1}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l276 lab=vss}
T {clamp b2 above b1, same four units} 1960 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2120 0 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2140 -30 0 1 {name=l277 lab=b1}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l278 lab=b1}
C {devices/lab_pin.sym} 2140 30 0 1 {name=l279 lab=b2}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l280 lab=vss}
T {clamp b1 above b2: four Nx=1 units share up to 6.1 mA, 1.5 mA each} 2080 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2120 200 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2140 170 0 1 {name=l281 lab=b2}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l282 lab=b2}
C {devices/lab_pin.sym} 2140 230 0 1 {name=l283 lab=b1}
C {devices/lab_pin.sym} 2140 200 0 1 {name=l284 lab=vss}
T {clamp b2 above b1, same four units} 2080 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 0 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l285 lab=b1}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l286 lab=b1}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l287 lab=b2}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l288 lab=vss}
T {clamp b1 above b2: four Nx=1 units share up to 6.1 mA, 1.5 mA each} 2200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 200 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l289 lab=b2}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l290 lab=b2}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l291 lab=b1}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l292 lab=vss}
T {clamp b2 above b1, same four units} 2200 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2360 0 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2380 -30 0 1 {name=l293 lab=b1}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l294 lab=b1}
C {devices/lab_pin.sym} 2380 30 0 1 {name=l295 lab=b2}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l296 lab=vss}
T {clamp b1 above b2: four Nx=1 units share up to 6.1 mA, 1.5 mA each} 2320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2360 200 0 0 {name=QN3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2380 170 0 1 {name=l297 lab=b2}
C {devices/lab_pin.sym} 2340 200 0 0 {name=l298 lab=b2}
C {devices/lab_pin.sym} 2380 230 0 1 {name=l299 lab=b1}
C {devices/lab_pin.sym} 2380 200 0 1 {name=l300 lab=vss}
T {clamp b2 above b1, same four units} 2320 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 900 0 0 {name=RD1 w=4e-6 l=10.45e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l301 lab=e1}
C {devices/lab_pin.sym} 0 930 0 1 {name=l302 lab=ce}
T {half of R_D, 20.5 ohm: one trim step is R_D times the bit 0 current} -40 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 900 0 0 {name=RD2 w=4e-6 l=10.45e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 870 0 1 {name=l303 lab=ce}
C {devices/lab_pin.sym} 400 930 0 1 {name=l304 lab=e2}
T {other half, same geometry so that ce is the centre} 360 945 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 900 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 870 0 1 {name=l305 lab=c1}
C {devices/lab_pin.sym} 880 900 0 0 {name=l306 lab=c1}
C {devices/lab_pin.sym} 920 930 0 1 {name=l307 lab=e1}
C {devices/lab_pin.sym} 920 900 0 1 {name=l308 lab=vss}
T {diode clamp: c1 discharges into e1 when an overload falls quickly, so VCE stays below 1 V} 860 945 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 900 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l309 lab=c2}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l310 lab=c2}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l311 lab=e2}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l312 lab=vss}
T {same clamp for c2} 1360 945 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 900 0 0 {name=QE1A model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l313 lab=e1}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l314 lab=e1}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l315 lab=b1}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l316 lab=vss}
T {emitter-base clamp: when both inputs fall together faster than the tail can pull the emitters down, it holds the reverse bias to one diode drop} 1860 945 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 900 0 0 {name=QE1B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l317 lab=e1}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l318 lab=e1}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l319 lab=b1}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l320 lab=vss}
T {second unit: the operating point of the whole amplifier failed at tt with one unit a side (NaN in the self-heating limiter)} 2060 945 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 900 0 0 {name=QE2A model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l321 lab=e2}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l322 lab=e2}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l323 lab=b2}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l324 lab=vss}
T {same clamp for Q2} 2360 945 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 900 0 0 {name=QE2B model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 870 0 1 {name=l325 lab=e2}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l326 lab=e2}
C {devices/lab_pin.sym} 2620 930 0 1 {name=l327 lab=b2}
C {devices/lab_pin.sym} 2620 900 0 1 {name=l328 lab=vss}
T {same clamp for Q2} 2560 945 0 0 0.2 0.2 {}
