v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_down: in at vdd to out at vddd, two hv inverters on vddd} 0 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -250 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=vddd}
C {devices/iopin.sym} -400 -190 0 0 {name=p3 lab=vss}
C {devices/opin.sym} -400 -160 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=vddd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vddd}
T {hv gate takes the vdd swing} -40 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=n1}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
T {fully on at vdd} -40 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -60 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l9 lab=vddd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l12 lab=vddd}
T {small, to keep the coupled bump on out small} 260 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 280 60 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 320 90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=l16 lab=vss}
T {restores the polarity} 260 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MC l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 580 60 0 0 {name=l18 lab=out}
C {devices/lab_pin.sym} 620 90 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 60 0 1 {name=l20 lab=vss}
T {gate capacitor: the bump above vddd on the stdcell gate stays near 35 mV} 560 105 0 0 0.2 0.2 {}
