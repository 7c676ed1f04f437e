v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {neutralising capacitors from each output to the input of its own side} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -150 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -300 -90 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -300 -60 0 0 {name=p4 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CN1 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=inp}
T {14 fF: a settling output draws about C_out / beta from the other side's input as base current, so this returns it; set where beta is 500, so it runs 0.8 % over at the ends of beta's range} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CN2 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l3 lab=outn}
C {devices/lab_pin.sym} 400 30 0 1 {name=l4 lab=inn}
T {same as CN1, one unit of the same MIM as the stage's capacitors, so the ratio follows the corner} 360 45 0 0 0.2 0.2 {}
