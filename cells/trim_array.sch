v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_array: typed out by cells/trim_array.tcl, edit that script} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=e1}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=e2}
C {devices/iopin.sym} -600 -540 0 0 {name=p3 lab=vsw}
C {devices/iopin.sym} -600 -510 0 0 {name=p4 lab=vss}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=t0}
C {devices/iopin.sym} -600 -450 0 0 {name=p6 lab=t0b}
C {devices/iopin.sym} -600 -420 0 0 {name=p7 lab=t1}
C {devices/iopin.sym} -600 -390 0 0 {name=p8 lab=t1b}
C {devices/iopin.sym} -600 -360 0 0 {name=p9 lab=t2}
C {devices/iopin.sym} -600 -330 0 0 {name=p10 lab=t2b}
C {devices/iopin.sym} -600 -300 0 0 {name=p11 lab=t3}
C {devices/iopin.sym} -600 -270 0 0 {name=p12 lab=t3b}
C {devices/iopin.sym} -600 -240 0 0 {name=p13 lab=t4}
C {devices/iopin.sym} -600 -210 0 0 {name=p14 lab=t4b}
C {devices/iopin.sym} -600 -180 0 0 {name=p15 lab=t5}
C {devices/iopin.sym} -600 -150 0 0 {name=p16 lab=t5b}
C {devices/iopin.sym} -600 -120 0 0 {name=p17 lab=h}
C {devices/iopin.sym} -600 -90 0 0 {name=p18 lab=hb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l19 lab=vsw}
C {devices/lab_pin.sym} -20 0 0 0 {name=l20 lab=vsw}
C {devices/lab_pin.sym} 20 30 0 1 {name=l21 lab=x}
C {devices/lab_pin.sym} 20 0 0 1 {name=l22 lab=vss}
T {replica of the MSB switch: the rail sits one switch Vgs above x, so a pinched switch holds its collector near x} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 250 0 0 {name=RX w=0.5e-6 l=8e-5 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 220 0 1 {name=l23 lab=x}
C {devices/lab_pin.sym} 0 280 0 1 {name=l24 lab=vb}
T {R_u/3, 0.18 V: bit collectors stay within Vbe + 0.2 V of their emitters} -40 295 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 450 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 420 0 1 {name=l25 lab=vb}
C {devices/lab_pin.sym} -20 450 0 0 {name=l26 lab=vb}
C {devices/lab_pin.sym} 20 480 0 1 {name=l27 lab=em}
C {devices/lab_pin.sym} 20 450 0 1 {name=l28 lab=vss}
T {master, diode-connected with no beta helper, so its VCE is one Vbe} -40 495 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 650 0 0 {name=RM_1 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 620 0 1 {name=l29 lab=em}
C {devices/lab_pin.sym} 0 680 0 1 {name=l30 lab=vss}
T {one unit: master at the MSB density} -40 695 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CSW model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l31 lab=vsw}
C {devices/lab_pin.sym} 300 30 0 1 {name=l32 lab=vss}
T {0.6 pF holds the rail while the code shifters switch} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=S1_0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l33 lab=e1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 lab=t0}
C {devices/lab_pin.sym} 820 30 0 1 {name=l35 lab=bc0}
C {devices/lab_pin.sym} 820 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 0 0 0 {name=S2_0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=l37 lab=e2}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l38 lab=t0b}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l39 lab=bc0}
C {devices/lab_pin.sym} 1070 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 250 0 0 {name=Q0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 220 0 1 {name=l41 lab=bc0}
C {devices/lab_pin.sym} 780 250 0 0 {name=l42 lab=vb}
C {devices/lab_pin.sym} 820 280 0 1 {name=l43 lab=be0}
C {devices/lab_pin.sym} 820 250 0 1 {name=l44 lab=vss}
T {bit 0: same emitter as the master} 760 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 450 0 0 {name=Rb0_1 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 420 0 1 {name=l45 lab=be0}
C {devices/lab_pin.sym} 800 480 0 1 {name=l46 lab=b0_1}
T {32 units} 760 495 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 860 450 0 0 {name=Rb0_2 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 860 420 0 1 {name=l47 lab=b0_1}
C {devices/lab_pin.sym} 860 480 0 1 {name=l48 lab=b0_2}
C {sg13g2_pr/rsil.sym} 920 450 0 0 {name=Rb0_3 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 420 0 1 {name=l49 lab=b0_2}
C {devices/lab_pin.sym} 920 480 0 1 {name=l50 lab=b0_3}
C {sg13g2_pr/rsil.sym} 980 450 0 0 {name=Rb0_4 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 420 0 1 {name=l51 lab=b0_3}
C {devices/lab_pin.sym} 980 480 0 1 {name=l52 lab=b0_4}
C {sg13g2_pr/rsil.sym} 1040 450 0 0 {name=Rb0_5 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 420 0 1 {name=l53 lab=b0_4}
C {devices/lab_pin.sym} 1040 480 0 1 {name=l54 lab=b0_5}
C {sg13g2_pr/rsil.sym} 1100 450 0 0 {name=Rb0_6 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 420 0 1 {name=l55 lab=b0_5}
C {devices/lab_pin.sym} 1100 480 0 1 {name=l56 lab=b0_6}
C {sg13g2_pr/rsil.sym} 1160 450 0 0 {name=Rb0_7 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1160 420 0 1 {name=l57 lab=b0_6}
C {devices/lab_pin.sym} 1160 480 0 1 {name=l58 lab=b0_7}
C {sg13g2_pr/rsil.sym} 1220 450 0 0 {name=Rb0_8 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l59 lab=b0_7}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l60 lab=b0_8}
C {sg13g2_pr/rsil.sym} 1280 450 0 0 {name=Rb0_9 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l61 lab=b0_8}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l62 lab=b0_9}
C {sg13g2_pr/rsil.sym} 1340 450 0 0 {name=Rb0_10 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 420 0 1 {name=l63 lab=b0_9}
C {devices/lab_pin.sym} 1340 480 0 1 {name=l64 lab=b0_10}
C {sg13g2_pr/rsil.sym} 1400 450 0 0 {name=Rb0_11 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 420 0 1 {name=l65 lab=b0_10}
C {devices/lab_pin.sym} 1400 480 0 1 {name=l66 lab=b0_11}
C {sg13g2_pr/rsil.sym} 1460 450 0 0 {name=Rb0_12 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1460 420 0 1 {name=l67 lab=b0_11}
C {devices/lab_pin.sym} 1460 480 0 1 {name=l68 lab=b0_12}
C {sg13g2_pr/rsil.sym} 1520 450 0 0 {name=Rb0_13 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l69 lab=b0_12}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l70 lab=b0_13}
C {sg13g2_pr/rsil.sym} 1580 450 0 0 {name=Rb0_14 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1580 420 0 1 {name=l71 lab=b0_13}
C {devices/lab_pin.sym} 1580 480 0 1 {name=l72 lab=b0_14}
C {sg13g2_pr/rsil.sym} 1640 450 0 0 {name=Rb0_15 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1640 420 0 1 {name=l73 lab=b0_14}
C {devices/lab_pin.sym} 1640 480 0 1 {name=l74 lab=b0_15}
C {sg13g2_pr/rsil.sym} 1700 450 0 0 {name=Rb0_16 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l75 lab=b0_15}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l76 lab=b0_16}
C {sg13g2_pr/rsil.sym} 800 550 0 0 {name=Rb0_17 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 520 0 1 {name=l77 lab=b0_16}
C {devices/lab_pin.sym} 800 580 0 1 {name=l78 lab=b0_17}
C {sg13g2_pr/rsil.sym} 860 550 0 0 {name=Rb0_18 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 860 520 0 1 {name=l79 lab=b0_17}
C {devices/lab_pin.sym} 860 580 0 1 {name=l80 lab=b0_18}
C {sg13g2_pr/rsil.sym} 920 550 0 0 {name=Rb0_19 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 520 0 1 {name=l81 lab=b0_18}
C {devices/lab_pin.sym} 920 580 0 1 {name=l82 lab=b0_19}
C {sg13g2_pr/rsil.sym} 980 550 0 0 {name=Rb0_20 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 520 0 1 {name=l83 lab=b0_19}
C {devices/lab_pin.sym} 980 580 0 1 {name=l84 lab=b0_20}
C {sg13g2_pr/rsil.sym} 1040 550 0 0 {name=Rb0_21 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 520 0 1 {name=l85 lab=b0_20}
C {devices/lab_pin.sym} 1040 580 0 1 {name=l86 lab=b0_21}
C {sg13g2_pr/rsil.sym} 1100 550 0 0 {name=Rb0_22 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l87 lab=b0_21}
C {devices/lab_pin.sym} 1100 580 0 1 {name=l88 lab=b0_22}
C {sg13g2_pr/rsil.sym} 1160 550 0 0 {name=Rb0_23 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1160 520 0 1 {name=l89 lab=b0_22}
C {devices/lab_pin.sym} 1160 580 0 1 {name=l90 lab=b0_23}
C {sg13g2_pr/rsil.sym} 1220 550 0 0 {name=Rb0_24 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l91 lab=b0_23}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l92 lab=b0_24}
C {sg13g2_pr/rsil.sym} 1280 550 0 0 {name=Rb0_25 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l93 lab=b0_24}
C {devices/lab_pin.sym} 1280 580 0 1 {name=l94 lab=b0_25}
C {sg13g2_pr/rsil.sym} 1340 550 0 0 {name=Rb0_26 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 520 0 1 {name=l95 lab=b0_25}
C {devices/lab_pin.sym} 1340 580 0 1 {name=l96 lab=b0_26}
C {sg13g2_pr/rsil.sym} 1400 550 0 0 {name=Rb0_27 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 520 0 1 {name=l97 lab=b0_26}
C {devices/lab_pin.sym} 1400 580 0 1 {name=l98 lab=b0_27}
C {sg13g2_pr/rsil.sym} 1460 550 0 0 {name=Rb0_28 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1460 520 0 1 {name=l99 lab=b0_27}
C {devices/lab_pin.sym} 1460 580 0 1 {name=l100 lab=b0_28}
C {sg13g2_pr/rsil.sym} 1520 550 0 0 {name=Rb0_29 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l101 lab=b0_28}
C {devices/lab_pin.sym} 1520 580 0 1 {name=l102 lab=b0_29}
C {sg13g2_pr/rsil.sym} 1580 550 0 0 {name=Rb0_30 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l103 lab=b0_29}
C {devices/lab_pin.sym} 1580 580 0 1 {name=l104 lab=b0_30}
C {sg13g2_pr/rsil.sym} 1640 550 0 0 {name=Rb0_31 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1640 520 0 1 {name=l105 lab=b0_30}
C {devices/lab_pin.sym} 1640 580 0 1 {name=l106 lab=b0_31}
C {sg13g2_pr/rsil.sym} 1700 550 0 0 {name=Rb0_32 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l107 lab=b0_31}
C {devices/lab_pin.sym} 1700 580 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 0 0 0 {name=S1_1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l109 lab=e1}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l110 lab=t1}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l111 lab=bc1}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 0 0 0 {name=S2_1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 -30 0 1 {name=l113 lab=e2}
C {devices/lab_pin.sym} 2130 0 0 0 {name=l114 lab=t1b}
C {devices/lab_pin.sym} 2170 30 0 1 {name=l115 lab=bc1}
C {devices/lab_pin.sym} 2170 0 0 1 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1900 250 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1920 220 0 1 {name=l117 lab=bc1}
C {devices/lab_pin.sym} 1880 250 0 0 {name=l118 lab=vb}
C {devices/lab_pin.sym} 1920 280 0 1 {name=l119 lab=be1}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l120 lab=vss}
T {bit 1: same emitter as the master} 1860 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1900 450 0 0 {name=Rb1_1 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 420 0 1 {name=l121 lab=be1}
C {devices/lab_pin.sym} 1900 480 0 1 {name=l122 lab=b1_1}
T {16 units} 1860 495 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1960 450 0 0 {name=Rb1_2 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 420 0 1 {name=l123 lab=b1_1}
C {devices/lab_pin.sym} 1960 480 0 1 {name=l124 lab=b1_2}
C {sg13g2_pr/rsil.sym} 2020 450 0 0 {name=Rb1_3 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l125 lab=b1_2}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l126 lab=b1_3}
C {sg13g2_pr/rsil.sym} 2080 450 0 0 {name=Rb1_4 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 420 0 1 {name=l127 lab=b1_3}
C {devices/lab_pin.sym} 2080 480 0 1 {name=l128 lab=b1_4}
C {sg13g2_pr/rsil.sym} 2140 450 0 0 {name=Rb1_5 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2140 420 0 1 {name=l129 lab=b1_4}
C {devices/lab_pin.sym} 2140 480 0 1 {name=l130 lab=b1_5}
C {sg13g2_pr/rsil.sym} 2200 450 0 0 {name=Rb1_6 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 420 0 1 {name=l131 lab=b1_5}
C {devices/lab_pin.sym} 2200 480 0 1 {name=l132 lab=b1_6}
C {sg13g2_pr/rsil.sym} 2260 450 0 0 {name=Rb1_7 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2260 420 0 1 {name=l133 lab=b1_6}
C {devices/lab_pin.sym} 2260 480 0 1 {name=l134 lab=b1_7}
C {sg13g2_pr/rsil.sym} 2320 450 0 0 {name=Rb1_8 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2320 420 0 1 {name=l135 lab=b1_7}
C {devices/lab_pin.sym} 2320 480 0 1 {name=l136 lab=b1_8}
C {sg13g2_pr/rsil.sym} 2380 450 0 0 {name=Rb1_9 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2380 420 0 1 {name=l137 lab=b1_8}
C {devices/lab_pin.sym} 2380 480 0 1 {name=l138 lab=b1_9}
C {sg13g2_pr/rsil.sym} 2440 450 0 0 {name=Rb1_10 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2440 420 0 1 {name=l139 lab=b1_9}
C {devices/lab_pin.sym} 2440 480 0 1 {name=l140 lab=b1_10}
C {sg13g2_pr/rsil.sym} 2500 450 0 0 {name=Rb1_11 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2500 420 0 1 {name=l141 lab=b1_10}
C {devices/lab_pin.sym} 2500 480 0 1 {name=l142 lab=b1_11}
C {sg13g2_pr/rsil.sym} 2560 450 0 0 {name=Rb1_12 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2560 420 0 1 {name=l143 lab=b1_11}
C {devices/lab_pin.sym} 2560 480 0 1 {name=l144 lab=b1_12}
C {sg13g2_pr/rsil.sym} 2620 450 0 0 {name=Rb1_13 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2620 420 0 1 {name=l145 lab=b1_12}
C {devices/lab_pin.sym} 2620 480 0 1 {name=l146 lab=b1_13}
C {sg13g2_pr/rsil.sym} 2680 450 0 0 {name=Rb1_14 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2680 420 0 1 {name=l147 lab=b1_13}
C {devices/lab_pin.sym} 2680 480 0 1 {name=l148 lab=b1_14}
C {sg13g2_pr/rsil.sym} 2740 450 0 0 {name=Rb1_15 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2740 420 0 1 {name=l149 lab=b1_14}
C {devices/lab_pin.sym} 2740 480 0 1 {name=l150 lab=b1_15}
C {sg13g2_pr/rsil.sym} 2800 450 0 0 {name=Rb1_16 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 420 0 1 {name=l151 lab=b1_15}
C {devices/lab_pin.sym} 2800 480 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=S1_2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l153 lab=e1}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l154 lab=t2}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l155 lab=bc2}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 0 0 0 {name=S2_2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3270 -30 0 1 {name=l157 lab=e2}
C {devices/lab_pin.sym} 3230 0 0 0 {name=l158 lab=t2b}
C {devices/lab_pin.sym} 3270 30 0 1 {name=l159 lab=bc2}
C {devices/lab_pin.sym} 3270 0 0 1 {name=l160 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 250 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3020 220 0 1 {name=l161 lab=bc2}
C {devices/lab_pin.sym} 2980 250 0 0 {name=l162 lab=vb}
C {devices/lab_pin.sym} 3020 280 0 1 {name=l163 lab=be2}
C {devices/lab_pin.sym} 3020 250 0 1 {name=l164 lab=vss}
T {bit 2: same emitter as the master} 2960 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3000 450 0 0 {name=Rb2_1 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 420 0 1 {name=l165 lab=be2}
C {devices/lab_pin.sym} 3000 480 0 1 {name=l166 lab=b2_1}
T {8 units} 2960 495 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3060 450 0 0 {name=Rb2_2 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3060 420 0 1 {name=l167 lab=b2_1}
C {devices/lab_pin.sym} 3060 480 0 1 {name=l168 lab=b2_2}
C {sg13g2_pr/rsil.sym} 3120 450 0 0 {name=Rb2_3 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3120 420 0 1 {name=l169 lab=b2_2}
C {devices/lab_pin.sym} 3120 480 0 1 {name=l170 lab=b2_3}
C {sg13g2_pr/rsil.sym} 3180 450 0 0 {name=Rb2_4 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3180 420 0 1 {name=l171 lab=b2_3}
C {devices/lab_pin.sym} 3180 480 0 1 {name=l172 lab=b2_4}
C {sg13g2_pr/rsil.sym} 3240 450 0 0 {name=Rb2_5 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3240 420 0 1 {name=l173 lab=b2_4}
C {devices/lab_pin.sym} 3240 480 0 1 {name=l174 lab=b2_5}
C {sg13g2_pr/rsil.sym} 3300 450 0 0 {name=Rb2_6 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 420 0 1 {name=l175 lab=b2_5}
C {devices/lab_pin.sym} 3300 480 0 1 {name=l176 lab=b2_6}
C {sg13g2_pr/rsil.sym} 3360 450 0 0 {name=Rb2_7 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3360 420 0 1 {name=l177 lab=b2_6}
C {devices/lab_pin.sym} 3360 480 0 1 {name=l178 lab=b2_7}
C {sg13g2_pr/rsil.sym} 3420 450 0 0 {name=Rb2_8 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3420 420 0 1 {name=l179 lab=b2_7}
C {devices/lab_pin.sym} 3420 480 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=S1_3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l181 lab=e1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l182 lab=t3}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l183 lab=bc3}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 1200 0 0 {name=S2_3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 1170 0 1 {name=l185 lab=e2}
C {devices/lab_pin.sym} 1030 1200 0 0 {name=l186 lab=t3b}
C {devices/lab_pin.sym} 1070 1230 0 1 {name=l187 lab=bc3}
C {devices/lab_pin.sym} 1070 1200 0 1 {name=l188 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1450 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 1420 0 1 {name=l189 lab=bc3}
C {devices/lab_pin.sym} 780 1450 0 0 {name=l190 lab=vb}
C {devices/lab_pin.sym} 820 1480 0 1 {name=l191 lab=be3}
C {devices/lab_pin.sym} 820 1450 0 1 {name=l192 lab=vss}
T {bit 3: same emitter as the master} 760 1495 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 1650 0 0 {name=Rb3_1 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1620 0 1 {name=l193 lab=be3}
C {devices/lab_pin.sym} 800 1680 0 1 {name=l194 lab=b3_1}
T {4 units} 760 1695 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 860 1650 0 0 {name=Rb3_2 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 860 1620 0 1 {name=l195 lab=b3_1}
C {devices/lab_pin.sym} 860 1680 0 1 {name=l196 lab=b3_2}
C {sg13g2_pr/rsil.sym} 920 1650 0 0 {name=Rb3_3 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 1620 0 1 {name=l197 lab=b3_2}
C {devices/lab_pin.sym} 920 1680 0 1 {name=l198 lab=b3_3}
C {sg13g2_pr/rsil.sym} 980 1650 0 0 {name=Rb3_4 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 1620 0 1 {name=l199 lab=b3_3}
C {devices/lab_pin.sym} 980 1680 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1200 0 0 {name=S1_4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l201 lab=e1}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l202 lab=t4}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l203 lab=bc4}
C {devices/lab_pin.sym} 1920 1200 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 1200 0 0 {name=S2_4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 1170 0 1 {name=l205 lab=e2}
C {devices/lab_pin.sym} 2130 1200 0 0 {name=l206 lab=t4b}
C {devices/lab_pin.sym} 2170 1230 0 1 {name=l207 lab=bc4}
C {devices/lab_pin.sym} 2170 1200 0 1 {name=l208 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1900 1450 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1920 1420 0 1 {name=l209 lab=bc4}
C {devices/lab_pin.sym} 1880 1450 0 0 {name=l210 lab=vb}
C {devices/lab_pin.sym} 1920 1480 0 1 {name=l211 lab=be4}
C {devices/lab_pin.sym} 1920 1450 0 1 {name=l212 lab=vss}
T {bit 4: same emitter as the master} 1860 1495 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1900 1650 0 0 {name=Rb4_1 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 1620 0 1 {name=l213 lab=be4}
C {devices/lab_pin.sym} 1900 1680 0 1 {name=l214 lab=b4_1}
T {2 units} 1860 1695 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1960 1650 0 0 {name=Rb4_2 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 1620 0 1 {name=l215 lab=b4_1}
C {devices/lab_pin.sym} 1960 1680 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1200 0 0 {name=S1_5 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l217 lab=e1}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l218 lab=t5}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l219 lab=bc5}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l220 lab=vss}
T {steering to e1, 55 mV at the MSB current} 2960 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 1200 0 0 {name=S2_5 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3270 1170 0 1 {name=l221 lab=e2}
C {devices/lab_pin.sym} 3230 1200 0 0 {name=l222 lab=t5b}
C {devices/lab_pin.sym} 3270 1230 0 1 {name=l223 lab=bc5}
C {devices/lab_pin.sym} 3270 1200 0 1 {name=l224 lab=vss}
T {steering to e2, same size} 3210 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1450 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3020 1420 0 1 {name=l225 lab=bc5}
C {devices/lab_pin.sym} 2980 1450 0 0 {name=l226 lab=vb}
C {devices/lab_pin.sym} 3020 1480 0 1 {name=l227 lab=be5}
C {devices/lab_pin.sym} 3020 1450 0 1 {name=l228 lab=vss}
T {bit 5: same emitter as the master} 2960 1495 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3000 1650 0 0 {name=Rb5_1 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 1620 0 1 {name=l229 lab=be5}
C {devices/lab_pin.sym} 3000 1680 0 1 {name=l230 lab=vss}
T {1 units} 2960 1695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2400 0 0 {name=SH1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l231 lab=e1}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l232 lab=h}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l233 lab=ch}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l234 lab=vss}
T {half step on e1 once done} 760 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 2400 0 0 {name=SH2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 2370 0 1 {name=l235 lab=e2}
C {devices/lab_pin.sym} 1030 2400 0 0 {name=l236 lab=hb}
C {devices/lab_pin.sym} 1070 2430 0 1 {name=l237 lab=ch}
C {devices/lab_pin.sym} 1070 2400 0 1 {name=l238 lab=vss}
T {half step on e2 during the search} 1010 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 2650 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 2620 0 1 {name=l239 lab=ch}
C {devices/lab_pin.sym} 780 2650 0 0 {name=l240 lab=vb}
C {devices/lab_pin.sym} 820 2680 0 1 {name=l241 lab=eh}
C {devices/lab_pin.sym} 820 2650 0 1 {name=l242 lab=vss}
T {half step, I0/2} 760 2695 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 2850 0 0 {name=Rh_1 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 2820 0 1 {name=l243 lab=eh}
C {devices/lab_pin.sym} 800 2880 0 1 {name=l244 lab=h_1}
T {64 units} 760 2895 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 860 2850 0 0 {name=Rh_2 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 860 2820 0 1 {name=l245 lab=h_1}
C {devices/lab_pin.sym} 860 2880 0 1 {name=l246 lab=h_2}
C {sg13g2_pr/rsil.sym} 920 2850 0 0 {name=Rh_3 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 2820 0 1 {name=l247 lab=h_2}
C {devices/lab_pin.sym} 920 2880 0 1 {name=l248 lab=h_3}
C {sg13g2_pr/rsil.sym} 980 2850 0 0 {name=Rh_4 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 2820 0 1 {name=l249 lab=h_3}
C {devices/lab_pin.sym} 980 2880 0 1 {name=l250 lab=h_4}
C {sg13g2_pr/rsil.sym} 1040 2850 0 0 {name=Rh_5 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 2820 0 1 {name=l251 lab=h_4}
C {devices/lab_pin.sym} 1040 2880 0 1 {name=l252 lab=h_5}
C {sg13g2_pr/rsil.sym} 1100 2850 0 0 {name=Rh_6 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 2820 0 1 {name=l253 lab=h_5}
C {devices/lab_pin.sym} 1100 2880 0 1 {name=l254 lab=h_6}
C {sg13g2_pr/rsil.sym} 1160 2850 0 0 {name=Rh_7 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1160 2820 0 1 {name=l255 lab=h_6}
C {devices/lab_pin.sym} 1160 2880 0 1 {name=l256 lab=h_7}
C {sg13g2_pr/rsil.sym} 1220 2850 0 0 {name=Rh_8 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 2820 0 1 {name=l257 lab=h_7}
C {devices/lab_pin.sym} 1220 2880 0 1 {name=l258 lab=h_8}
C {sg13g2_pr/rsil.sym} 1280 2850 0 0 {name=Rh_9 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 2820 0 1 {name=l259 lab=h_8}
C {devices/lab_pin.sym} 1280 2880 0 1 {name=l260 lab=h_9}
C {sg13g2_pr/rsil.sym} 1340 2850 0 0 {name=Rh_10 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 2820 0 1 {name=l261 lab=h_9}
C {devices/lab_pin.sym} 1340 2880 0 1 {name=l262 lab=h_10}
C {sg13g2_pr/rsil.sym} 1400 2850 0 0 {name=Rh_11 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 2820 0 1 {name=l263 lab=h_10}
C {devices/lab_pin.sym} 1400 2880 0 1 {name=l264 lab=h_11}
C {sg13g2_pr/rsil.sym} 1460 2850 0 0 {name=Rh_12 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1460 2820 0 1 {name=l265 lab=h_11}
C {devices/lab_pin.sym} 1460 2880 0 1 {name=l266 lab=h_12}
C {sg13g2_pr/rsil.sym} 1520 2850 0 0 {name=Rh_13 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1520 2820 0 1 {name=l267 lab=h_12}
C {devices/lab_pin.sym} 1520 2880 0 1 {name=l268 lab=h_13}
C {sg13g2_pr/rsil.sym} 1580 2850 0 0 {name=Rh_14 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1580 2820 0 1 {name=l269 lab=h_13}
C {devices/lab_pin.sym} 1580 2880 0 1 {name=l270 lab=h_14}
C {sg13g2_pr/rsil.sym} 1640 2850 0 0 {name=Rh_15 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1640 2820 0 1 {name=l271 lab=h_14}
C {devices/lab_pin.sym} 1640 2880 0 1 {name=l272 lab=h_15}
C {sg13g2_pr/rsil.sym} 1700 2850 0 0 {name=Rh_16 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 2820 0 1 {name=l273 lab=h_15}
C {devices/lab_pin.sym} 1700 2880 0 1 {name=l274 lab=h_16}
C {sg13g2_pr/rsil.sym} 800 2950 0 0 {name=Rh_17 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 2920 0 1 {name=l275 lab=h_16}
C {devices/lab_pin.sym} 800 2980 0 1 {name=l276 lab=h_17}
C {sg13g2_pr/rsil.sym} 860 2950 0 0 {name=Rh_18 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 860 2920 0 1 {name=l277 lab=h_17}
C {devices/lab_pin.sym} 860 2980 0 1 {name=l278 lab=h_18}
C {sg13g2_pr/rsil.sym} 920 2950 0 0 {name=Rh_19 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 2920 0 1 {name=l279 lab=h_18}
C {devices/lab_pin.sym} 920 2980 0 1 {name=l280 lab=h_19}
C {sg13g2_pr/rsil.sym} 980 2950 0 0 {name=Rh_20 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 2920 0 1 {name=l281 lab=h_19}
C {devices/lab_pin.sym} 980 2980 0 1 {name=l282 lab=h_20}
C {sg13g2_pr/rsil.sym} 1040 2950 0 0 {name=Rh_21 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 2920 0 1 {name=l283 lab=h_20}
C {devices/lab_pin.sym} 1040 2980 0 1 {name=l284 lab=h_21}
C {sg13g2_pr/rsil.sym} 1100 2950 0 0 {name=Rh_22 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 2920 0 1 {name=l285 lab=h_21}
C {devices/lab_pin.sym} 1100 2980 0 1 {name=l286 lab=h_22}
C {sg13g2_pr/rsil.sym} 1160 2950 0 0 {name=Rh_23 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1160 2920 0 1 {name=l287 lab=h_22}
C {devices/lab_pin.sym} 1160 2980 0 1 {name=l288 lab=h_23}
C {sg13g2_pr/rsil.sym} 1220 2950 0 0 {name=Rh_24 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 2920 0 1 {name=l289 lab=h_23}
C {devices/lab_pin.sym} 1220 2980 0 1 {name=l290 lab=h_24}
C {sg13g2_pr/rsil.sym} 1280 2950 0 0 {name=Rh_25 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 2920 0 1 {name=l291 lab=h_24}
C {devices/lab_pin.sym} 1280 2980 0 1 {name=l292 lab=h_25}
C {sg13g2_pr/rsil.sym} 1340 2950 0 0 {name=Rh_26 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 2920 0 1 {name=l293 lab=h_25}
C {devices/lab_pin.sym} 1340 2980 0 1 {name=l294 lab=h_26}
C {sg13g2_pr/rsil.sym} 1400 2950 0 0 {name=Rh_27 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 2920 0 1 {name=l295 lab=h_26}
C {devices/lab_pin.sym} 1400 2980 0 1 {name=l296 lab=h_27}
C {sg13g2_pr/rsil.sym} 1460 2950 0 0 {name=Rh_28 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1460 2920 0 1 {name=l297 lab=h_27}
C {devices/lab_pin.sym} 1460 2980 0 1 {name=l298 lab=h_28}
C {sg13g2_pr/rsil.sym} 1520 2950 0 0 {name=Rh_29 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1520 2920 0 1 {name=l299 lab=h_28}
C {devices/lab_pin.sym} 1520 2980 0 1 {name=l300 lab=h_29}
C {sg13g2_pr/rsil.sym} 1580 2950 0 0 {name=Rh_30 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1580 2920 0 1 {name=l301 lab=h_29}
C {devices/lab_pin.sym} 1580 2980 0 1 {name=l302 lab=h_30}
C {sg13g2_pr/rsil.sym} 1640 2950 0 0 {name=Rh_31 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1640 2920 0 1 {name=l303 lab=h_30}
C {devices/lab_pin.sym} 1640 2980 0 1 {name=l304 lab=h_31}
C {sg13g2_pr/rsil.sym} 1700 2950 0 0 {name=Rh_32 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 2920 0 1 {name=l305 lab=h_31}
C {devices/lab_pin.sym} 1700 2980 0 1 {name=l306 lab=h_32}
C {sg13g2_pr/rsil.sym} 800 3050 0 0 {name=Rh_33 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 3020 0 1 {name=l307 lab=h_32}
C {devices/lab_pin.sym} 800 3080 0 1 {name=l308 lab=h_33}
C {sg13g2_pr/rsil.sym} 860 3050 0 0 {name=Rh_34 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 860 3020 0 1 {name=l309 lab=h_33}
C {devices/lab_pin.sym} 860 3080 0 1 {name=l310 lab=h_34}
C {sg13g2_pr/rsil.sym} 920 3050 0 0 {name=Rh_35 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 3020 0 1 {name=l311 lab=h_34}
C {devices/lab_pin.sym} 920 3080 0 1 {name=l312 lab=h_35}
C {sg13g2_pr/rsil.sym} 980 3050 0 0 {name=Rh_36 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 3020 0 1 {name=l313 lab=h_35}
C {devices/lab_pin.sym} 980 3080 0 1 {name=l314 lab=h_36}
C {sg13g2_pr/rsil.sym} 1040 3050 0 0 {name=Rh_37 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 3020 0 1 {name=l315 lab=h_36}
C {devices/lab_pin.sym} 1040 3080 0 1 {name=l316 lab=h_37}
C {sg13g2_pr/rsil.sym} 1100 3050 0 0 {name=Rh_38 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 3020 0 1 {name=l317 lab=h_37}
C {devices/lab_pin.sym} 1100 3080 0 1 {name=l318 lab=h_38}
C {sg13g2_pr/rsil.sym} 1160 3050 0 0 {name=Rh_39 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1160 3020 0 1 {name=l319 lab=h_38}
C {devices/lab_pin.sym} 1160 3080 0 1 {name=l320 lab=h_39}
C {sg13g2_pr/rsil.sym} 1220 3050 0 0 {name=Rh_40 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 3020 0 1 {name=l321 lab=h_39}
C {devices/lab_pin.sym} 1220 3080 0 1 {name=l322 lab=h_40}
C {sg13g2_pr/rsil.sym} 1280 3050 0 0 {name=Rh_41 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 3020 0 1 {name=l323 lab=h_40}
C {devices/lab_pin.sym} 1280 3080 0 1 {name=l324 lab=h_41}
C {sg13g2_pr/rsil.sym} 1340 3050 0 0 {name=Rh_42 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 3020 0 1 {name=l325 lab=h_41}
C {devices/lab_pin.sym} 1340 3080 0 1 {name=l326 lab=h_42}
C {sg13g2_pr/rsil.sym} 1400 3050 0 0 {name=Rh_43 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 3020 0 1 {name=l327 lab=h_42}
C {devices/lab_pin.sym} 1400 3080 0 1 {name=l328 lab=h_43}
C {sg13g2_pr/rsil.sym} 1460 3050 0 0 {name=Rh_44 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1460 3020 0 1 {name=l329 lab=h_43}
C {devices/lab_pin.sym} 1460 3080 0 1 {name=l330 lab=h_44}
C {sg13g2_pr/rsil.sym} 1520 3050 0 0 {name=Rh_45 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1520 3020 0 1 {name=l331 lab=h_44}
C {devices/lab_pin.sym} 1520 3080 0 1 {name=l332 lab=h_45}
C {sg13g2_pr/rsil.sym} 1580 3050 0 0 {name=Rh_46 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1580 3020 0 1 {name=l333 lab=h_45}
C {devices/lab_pin.sym} 1580 3080 0 1 {name=l334 lab=h_46}
C {sg13g2_pr/rsil.sym} 1640 3050 0 0 {name=Rh_47 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1640 3020 0 1 {name=l335 lab=h_46}
C {devices/lab_pin.sym} 1640 3080 0 1 {name=l336 lab=h_47}
C {sg13g2_pr/rsil.sym} 1700 3050 0 0 {name=Rh_48 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 3020 0 1 {name=l337 lab=h_47}
C {devices/lab_pin.sym} 1700 3080 0 1 {name=l338 lab=h_48}
C {sg13g2_pr/rsil.sym} 800 3150 0 0 {name=Rh_49 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 3120 0 1 {name=l339 lab=h_48}
C {devices/lab_pin.sym} 800 3180 0 1 {name=l340 lab=h_49}
C {sg13g2_pr/rsil.sym} 860 3150 0 0 {name=Rh_50 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 860 3120 0 1 {name=l341 lab=h_49}
C {devices/lab_pin.sym} 860 3180 0 1 {name=l342 lab=h_50}
C {sg13g2_pr/rsil.sym} 920 3150 0 0 {name=Rh_51 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 3120 0 1 {name=l343 lab=h_50}
C {devices/lab_pin.sym} 920 3180 0 1 {name=l344 lab=h_51}
C {sg13g2_pr/rsil.sym} 980 3150 0 0 {name=Rh_52 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 3120 0 1 {name=l345 lab=h_51}
C {devices/lab_pin.sym} 980 3180 0 1 {name=l346 lab=h_52}
C {sg13g2_pr/rsil.sym} 1040 3150 0 0 {name=Rh_53 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 3120 0 1 {name=l347 lab=h_52}
C {devices/lab_pin.sym} 1040 3180 0 1 {name=l348 lab=h_53}
C {sg13g2_pr/rsil.sym} 1100 3150 0 0 {name=Rh_54 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 3120 0 1 {name=l349 lab=h_53}
C {devices/lab_pin.sym} 1100 3180 0 1 {name=l350 lab=h_54}
C {sg13g2_pr/rsil.sym} 1160 3150 0 0 {name=Rh_55 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1160 3120 0 1 {name=l351 lab=h_54}
C {devices/lab_pin.sym} 1160 3180 0 1 {name=l352 lab=h_55}
C {sg13g2_pr/rsil.sym} 1220 3150 0 0 {name=Rh_56 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1220 3120 0 1 {name=l353 lab=h_55}
C {devices/lab_pin.sym} 1220 3180 0 1 {name=l354 lab=h_56}
C {sg13g2_pr/rsil.sym} 1280 3150 0 0 {name=Rh_57 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 3120 0 1 {name=l355 lab=h_56}
C {devices/lab_pin.sym} 1280 3180 0 1 {name=l356 lab=h_57}
C {sg13g2_pr/rsil.sym} 1340 3150 0 0 {name=Rh_58 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 3120 0 1 {name=l357 lab=h_57}
C {devices/lab_pin.sym} 1340 3180 0 1 {name=l358 lab=h_58}
C {sg13g2_pr/rsil.sym} 1400 3150 0 0 {name=Rh_59 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 3120 0 1 {name=l359 lab=h_58}
C {devices/lab_pin.sym} 1400 3180 0 1 {name=l360 lab=h_59}
C {sg13g2_pr/rsil.sym} 1460 3150 0 0 {name=Rh_60 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1460 3120 0 1 {name=l361 lab=h_59}
C {devices/lab_pin.sym} 1460 3180 0 1 {name=l362 lab=h_60}
C {sg13g2_pr/rsil.sym} 1520 3150 0 0 {name=Rh_61 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1520 3120 0 1 {name=l363 lab=h_60}
C {devices/lab_pin.sym} 1520 3180 0 1 {name=l364 lab=h_61}
C {sg13g2_pr/rsil.sym} 1580 3150 0 0 {name=Rh_62 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1580 3120 0 1 {name=l365 lab=h_61}
C {devices/lab_pin.sym} 1580 3180 0 1 {name=l366 lab=h_62}
C {sg13g2_pr/rsil.sym} 1640 3150 0 0 {name=Rh_63 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1640 3120 0 1 {name=l367 lab=h_62}
C {devices/lab_pin.sym} 1640 3180 0 1 {name=l368 lab=h_63}
C {sg13g2_pr/rsil.sym} 1700 3150 0 0 {name=Rh_64 w=0.5e-6 l=240e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 3120 0 1 {name=l369 lab=h_63}
C {devices/lab_pin.sym} 1700 3180 0 1 {name=l370 lab=vss}
C {devices/capa.sym} -400 1200 0 0 {name=CW1 m=1 value=40f}
C {devices/lab_pin.sym} -400 1170 0 1 {name=l371 lab=e1}
C {devices/lab_pin.sym} -400 1230 0 1 {name=l372 lab=vss}
T {e1 rail to seven switches} -440 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 1200 0 0 {name=CW2 m=1 value=40f}
C {devices/lab_pin.sym} -200 1170 0 1 {name=l373 lab=e2}
C {devices/lab_pin.sym} -200 1230 0 1 {name=l374 lab=vss}
T {e2 rail to seven switches} -240 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=CW3 m=1 value=30f}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l375 lab=vb}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l376 lab=vss}
T {base line to eight bases} -40 1245 0 0 0.2 0.2 {}
