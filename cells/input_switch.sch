v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission gates short inp and inn to vcm while cal is high} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -90 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -300 -60 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -300 -30 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=sw}
C {devices/ipin.sym} -300 30 0 0 {name=p7 lab=swb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=inp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=sw}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vcm}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {weak near 2 V with body effect, the PMOS carries the on state} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=0.4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=vcm}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=swb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=inp}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {about 550 ohm: base current times the on-resistance mismatch stays near 15 uV} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MN2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l9 lab=inn}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 lab=sw}
C {devices/lab_pin.sym} 20 280 0 1 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 20 250 0 1 {name=l12 lab=vss}
T {same as MN1} -40 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MP2 l=0.4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 280 250 0 0 {name=l14 lab=swb}
C {devices/lab_pin.sym} 320 280 0 1 {name=l15 lab=inn}
C {devices/lab_pin.sym} 320 250 0 1 {name=l16 lab=vdd}
T {same as MP1} 260 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 0 0 0 {name=CW1 m=1 value=20f}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l17 lab=vcm}
C {devices/lab_pin.sym} 600 30 0 1 {name=l18 lab=vss}
T {vcm route to both gates} 560 45 0 0 0.2 0.2 {}
