v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_up: in at vddd to out at vhi, outb its complement; vhi is vdd or the switch rail} 0 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -450 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -420 0 0 {name=p2 lab=vddd}
C {devices/iopin.sym} -400 -390 0 0 {name=p3 lab=vhi}
C {devices/iopin.sym} -400 -360 0 0 {name=p4 lab=vss}
C {devices/opin.sym} -400 -330 0 0 {name=p5 lab=out}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=outb}
T {input inverter} -300 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -60 0 0 {name=MPI l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -90 0 1 {name=l1 lab=vddd}
C {devices/lab_pin.sym} -320 -60 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l3 lab=inb}
C {devices/lab_pin.sym} -280 -60 0 1 {name=l4 lab=vddd}
T {complement of in for MN2} -340 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 60 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 30 0 1 {name=l5 lab=inb}
C {devices/lab_pin.sym} -320 60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} -280 90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -280 60 0 1 {name=l8 lab=vss}
T {hv gate, the stdcell drives it at vddd} -340 105 0 0 0.2 0.2 {}
T {latch} 0 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=MP1 l=0.5u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l9 lab=vhi}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l10 lab=y}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l11 lab=x}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l12 lab=vhi}
T {weak, so the pull-down wins with 1.08 V of gate drive} -40 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MN1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l13 lab=x}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 20 190 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l16 lab=vss}
T {15 times MP1 in width for slow_cold} -40 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -160 0 0 {name=MP2 l=0.5u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l17 lab=vhi}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l19 lab=y}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l20 lab=vhi}
T {same as MP1} 260 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 160 0 0 {name=MN2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l21 lab=y}
C {devices/lab_pin.sym} 280 160 0 0 {name=l22 lab=inb}
C {devices/lab_pin.sym} 320 190 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 160 0 1 {name=l24 lab=vss}
T {same as MN1} 260 205 0 0 0.2 0.2 {}
T {output inverters, make-before-break} 600 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -160 0 0 {name=MPO1 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l25 lab=vhi}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l28 lab=vhi}
T {strong pull-up: the rising output leads} 560 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 160 0 0 {name=MNO1 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 580 160 0 0 {name=l30 lab=x}
C {devices/lab_pin.sym} 620 190 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 160 0 1 {name=l32 lab=vss}
T {weak pull-down: the falling output lags by 1 ns or more, so both steering gates overlap} 560 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -160 0 0 {name=MPO2 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l33 lab=vhi}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l34 lab=y}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l35 lab=outb}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l36 lab=vhi}
T {same as MPO1} 860 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 160 0 0 {name=MNO2 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 1 {name=l37 lab=outb}
C {devices/lab_pin.sym} 880 160 0 0 {name=l38 lab=y}
C {devices/lab_pin.sym} 920 190 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 160 0 1 {name=l40 lab=vss}
T {same as MNO1} 860 205 0 0 0.2 0.2 {}
T {power-up skew} 0 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MCX l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l41 lab=vhi}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l42 lab=x}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l43 lab=vhi}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l44 lab=vhi}
T {gate capacitor: x follows vhi as it rises, so out powers up low without vddd} -40 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MCY l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 280 400 0 0 {name=l46 lab=y}
C {devices/lab_pin.sym} 320 430 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l48 lab=vss}
T {gate capacitor: y held at vss while vhi rises} 260 445 0 0 0.2 0.2 {}
