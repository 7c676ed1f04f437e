v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {neutralising capacitors from each output to its own side's input, and base-collector replicas across the pair} 0 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -150 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -300 -90 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -300 -60 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -300 -30 0 0 {name=p5 lab=c1}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=c2}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CN1 model=cap_cmim w=3.02e-6 l=3.02e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=inp}
T {14 fF: a settling output draws about C_out / beta from the other side's input as base current, and this returns it at a beta near 400, so the gain-2 stage errs by at most 0.9 % at the ends of beta's range} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CN2 model=cap_cmim w=3.02e-6 l=3.02e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l3 lab=outn}
C {devices/lab_pin.sym} 400 30 0 1 {name=l4 lab=inn}
T {same as CN1, of the same MIM as the stage's capacitors, so the ratio holds over the corners} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CX1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l5 lab=inp}
C {devices/lab_pin.sym} 0 330 0 1 {name=l6 lab=c2}
T {60 fF, about the pair's base-collector capacitance a side: the collector follows its output by 1/(gm ro) of the cascode, and this cancels that charge from the opposite collector} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CX2 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 1 {name=l7 lab=inn}
C {devices/lab_pin.sym} 400 330 0 1 {name=l8 lab=c1}
T {same as CX1} 360 345 0 0 0.2 0.2 {}
