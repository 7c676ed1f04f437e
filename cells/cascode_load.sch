v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {telescopic cascode above the pair, keep-alive sinks and output compensation} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -190 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -160 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -130 0 0 {name=p5 lab=c1}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=c2}
C {devices/ipin.sym} -400 -70 0 0 {name=p7 lab=vgnc}
C {devices/ipin.sym} -400 -40 0 0 {name=p8 lab=vbpc}
C {devices/ipin.sym} -400 -10 0 0 {name=p9 lab=vcmfb}
C {devices/ipin.sym} -400 20 0 0 {name=p10 lab=nb}
C {devices/ipin.sym} -400 50 0 0 {name=p11 lab=vbpl}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPL1 l=0.6u w=13.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vcmfb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=p1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {load part on vcmfb, about 15 % of the current: short, so the CMFB's node stays light} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MPL2 l=0.6u w=13.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=vcmfb}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=p2}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {same as MPL1} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MPLQ1 l=3u w=382.5u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l46 lab=vbpl}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l47 lab=p1}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l48 lab=vdd}
T {load part on the quiet line, the other 85 %: 3 um long and 1150 um2, since the pins' current difference is this pair's mismatch over beta} -40 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -250 0 0 {name=MPLQ2 l=3u w=382.5u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l50 lab=vbpl}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l51 lab=p2}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l52 lab=vdd}
T {same as MPLQ1} 460 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MPC1 l=0.4u w=60u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l9 lab=p1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 lab=vbpc}
C {devices/lab_pin.sym} 20 280 0 1 {name=l11 lab=outn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l12 lab=vdd}
T {cascode, short for a high pole at p1} -40 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 250 0 0 {name=MPC2 l=0.4u w=60u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=l13 lab=p2}
C {devices/lab_pin.sym} 480 250 0 0 {name=l14 lab=vbpc}
C {devices/lab_pin.sym} 520 280 0 1 {name=l15 lab=outp}
C {devices/lab_pin.sym} 520 250 0 1 {name=l16 lab=vdd}
T {same as MPC1} 460 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MNC1 l=0.45u w=260u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l17 lab=outn}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 lab=vgnc}
C {devices/lab_pin.sym} 20 530 0 1 {name=l19 lab=c1}
C {devices/lab_pin.sym} 20 500 0 1 {name=l20 lab=vss}
T {wide: at the low end of the swing, hot, it runs in triode and the pair alone sets the output resistance} -40 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 500 0 0 {name=MNC2 l=0.45u w=260u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 1 {name=l21 lab=outp}
C {devices/lab_pin.sym} 480 500 0 0 {name=l22 lab=vgnc}
C {devices/lab_pin.sym} 520 530 0 1 {name=l23 lab=c2}
C {devices/lab_pin.sym} 520 500 0 1 {name=l24 lab=vss}
T {same as MNC1} 460 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MK1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l25 lab=c1}
C {devices/lab_pin.sym} -20 750 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 20 780 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 750 0 1 {name=l28 lab=vss}
T {keep-alive, 1 uA: bounds the collector of an off pair side} -40 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 750 0 0 {name=MK2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 720 0 1 {name=l29 lab=c2}
C {devices/lab_pin.sym} 480 750 0 0 {name=l30 lab=nb}
C {devices/lab_pin.sym} 520 780 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 520 750 0 1 {name=l32 lab=vss}
T {same as MK1} 460 795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CC1 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l33 lab=outn}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l34 lab=vss}
T {1 pF: each pF on the output costs 1 fF of base-current charge in a switched-capacitor stage; UGB near 300 MHz} 960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 250 0 0 {name=CC2 model=cap_cmim w=25.77e-6 l=25.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 220 0 1 {name=l35 lab=outp}
C {devices/lab_pin.sym} 1000 280 0 1 {name=l36 lab=vss}
T {same as CC1} 960 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 500 0 0 {name=CW1 m=1 value=30f}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l37 lab=outp}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l38 lab=vss}
T {output route} 960 545 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 500 0 0 {name=CW2 m=1 value=30f}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l39 lab=outn}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l40 lab=vss}
T {output route} 1160 545 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 750 0 0 {name=CW3 m=1 value=40f}
C {devices/lab_pin.sym} 1000 720 0 1 {name=l41 lab=c1}
C {devices/lab_pin.sym} 1000 780 0 1 {name=l42 lab=vss}
T {pair collector to cascode} 960 795 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 750 0 0 {name=CW4 m=1 value=40f}
C {devices/lab_pin.sym} 1200 720 0 1 {name=l43 lab=c2}
C {devices/lab_pin.sym} 1200 780 0 1 {name=l44 lab=vss}
T {pair collector to cascode} 1160 795 0 0 0.2 0.2 {}
