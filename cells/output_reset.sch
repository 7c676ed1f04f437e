v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transmission gate shorts outp to outn while amp_rst is high} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -90 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -300 -60 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 -30 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=rstb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=outn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {helps the PMOS at the low end of the output swing} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP1 l=0.4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=rstb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {about 500 ohm with the NMOS: the 8 pF differential load settles in a few ns} 260 45 0 0 0.2 0.2 {}
