v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {base current cancellation for the input pair} 0 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -190 0 0 {name=p3 lab=ibc}
C {devices/iopin.sym} -400 -160 0 0 {name=p4 lab=inp}
C {devices/iopin.sym} -400 -130 0 0 {name=p5 lab=inn}
T {replica of one pair unit} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MD l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibc}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=col}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {takes the follower's Vgs back out: wide, so QR sits at 0.39 to 0.59 V VCE over the corners, near the pair's 0.33 to 0.40 V} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=col}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=base}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {one unit at I0, the density of a pair unit, so its beta follows the pair's over process and temperature} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MF l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=sense}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ibc}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=base}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {follower: its drain carries only QR's base current, 4 to 21 nA} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CC model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l13 lab=ibc}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l14 lab=base}
T {about 40 fF across the follower: at a few nA its source pole falls near 1 MHz, and this carries the loop past it with over 80 deg of margin} 1160 45 0 0 0.2 0.2 {}
T {sense mirror and split} 0 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MPS l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l16 lab=sense}
C {devices/lab_pin.sym} 20 280 0 1 {name=l17 lab=sense}
C {devices/lab_pin.sym} 20 250 0 1 {name=l18 lab=vdd}
T {4 um2 unit: 2.3 mV of Vth sigma, about 7 % on the cancelled fraction; the mirror takes 12 to 40 us to settle after power-up, and larger units take longer} -40 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 250 0 0 {name=MPO l=2u w=80u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 380 250 0 0 {name=l20 lab=sense}
C {devices/lab_pin.sym} 420 280 0 1 {name=l21 lab=split}
C {devices/lab_pin.sym} 420 250 0 1 {name=l22 lab=vdd}
T {x40 against 64 pair units: returns about 62 % of the base current} 360 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 250 0 0 {name=RP w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} 800 220 0 1 {name=l23 lab=split}
C {devices/lab_pin.sym} 800 280 0 1 {name=l24 lab=inp}
T {about 1 Mohm: the 2 Mohm between the inputs passes 0.13 nA at 0.25 mV} 760 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=RN w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l25 lab=split}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l26 lab=inn}
T {same as RP and interleaved with it: rppd at 960 um2 mismatches by 0.1 % sigma, 0.4 nA of differential current where the base current is largest} 1160 295 0 0 0.2 0.2 {}
