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
T {replica of eight pair units} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MD l=1u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibc}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=col}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {takes the follower's Vgs back out: wide, so the replicas sit at 0.40 to 0.60 V VCE over the corners, near the pair's 0.33 to 0.40 V} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QR0 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=lq0c lab=col}
C {devices/lab_pin.sym} 1980 0 0 0 {name=lq0b lab=base}
C {devices/lab_pin.sym} 2020 30 0 1 {name=lq0e lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=lq0s lab=vss}
C {sg13g2_pr/npn13G2.sym} 2150 0 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2170 -30 0 1 {name=lq1c lab=col}
C {devices/lab_pin.sym} 2130 0 0 0 {name=lq1b lab=base}
C {devices/lab_pin.sym} 2170 30 0 1 {name=lq1e lab=vss}
C {devices/lab_pin.sym} 2170 0 0 1 {name=lq1s lab=vss}
C {sg13g2_pr/npn13G2.sym} 2300 0 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=lq2c lab=col}
C {devices/lab_pin.sym} 2280 0 0 0 {name=lq2b lab=base}
C {devices/lab_pin.sym} 2320 30 0 1 {name=lq2e lab=vss}
C {devices/lab_pin.sym} 2320 0 0 1 {name=lq2s lab=vss}
C {sg13g2_pr/npn13G2.sym} 2450 0 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2470 -30 0 1 {name=lq3c lab=col}
C {devices/lab_pin.sym} 2430 0 0 0 {name=lq3b lab=base}
C {devices/lab_pin.sym} 2470 30 0 1 {name=lq3e lab=vss}
C {devices/lab_pin.sym} 2470 0 0 1 {name=lq3s lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=lq4c lab=col}
C {devices/lab_pin.sym} 2580 0 0 0 {name=lq4b lab=base}
C {devices/lab_pin.sym} 2620 30 0 1 {name=lq4e lab=vss}
C {devices/lab_pin.sym} 2620 0 0 1 {name=lq4s lab=vss}
C {sg13g2_pr/npn13G2.sym} 2750 0 0 0 {name=QR5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2770 -30 0 1 {name=lq5c lab=col}
C {devices/lab_pin.sym} 2730 0 0 0 {name=lq5b lab=base}
C {devices/lab_pin.sym} 2770 30 0 1 {name=lq5e lab=vss}
C {devices/lab_pin.sym} 2770 0 0 1 {name=lq5s lab=vss}
C {sg13g2_pr/npn13G2.sym} 2900 0 0 0 {name=QR6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=lq6c lab=col}
C {devices/lab_pin.sym} 2880 0 0 0 {name=lq6b lab=base}
C {devices/lab_pin.sym} 2920 30 0 1 {name=lq6e lab=vss}
C {devices/lab_pin.sym} 2920 0 0 1 {name=lq6s lab=vss}
C {sg13g2_pr/npn13G2.sym} 3050 0 0 0 {name=QR7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3070 -30 0 1 {name=lq7c lab=col}
C {devices/lab_pin.sym} 3030 0 0 0 {name=lq7b lab=base}
C {devices/lab_pin.sym} 3070 30 0 1 {name=lq7e lab=vss}
C {devices/lab_pin.sym} 3070 0 0 1 {name=lq7s lab=vss}
T {eight units at I0 each, the density of a pair unit, so their beta follows the pair's over process and temperature; eight give the sense mirror eight times the current of one} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MF l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=sense}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ibc}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=base}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {follower: its drain carries only the replicas' base current, 35 to 170 nA} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CC model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l13 lab=ibc}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l14 lab=base}
T {about 40 fF across the follower: it carries the loop past the follower's source pole, and a current step at ibc settles without overshoot at every corner. At power-up ibc rises about 0.6 V on this capacitor with the replicas' base current alone, so it stays small} 1160 45 0 0 0.2 0.2 {}
T {sense mirror and split} 0 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MPS l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l16 lab=sense}
C {devices/lab_pin.sym} 20 280 0 1 {name=l17 lab=sense}
C {devices/lab_pin.sym} 20 250 0 1 {name=l18 lab=vdd}
T {4 um2 unit: 2.3 mV of Vth sigma, about 8 % on the cancelled fraction with MPO; the loop and this mirror settle to 1 % within 3.4 us of the supply ramp at every corner, where one replica and a x40 mirror took 61 us} -40 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 250 0 0 {name=MPO l=2u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 380 250 0 0 {name=l20 lab=sense}
C {devices/lab_pin.sym} 420 280 0 1 {name=l21 lab=split}
C {devices/lab_pin.sym} 420 250 0 1 {name=l22 lab=vdd}
T {x5 of eight replicas, 40 units against 64 pair units: returns about 62 % of the base current} 360 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 250 0 0 {name=RP w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} 800 220 0 1 {name=l23 lab=split}
C {devices/lab_pin.sym} 800 280 0 1 {name=l24 lab=inp}
T {about 1 Mohm: the 2 Mohm between the inputs passes 0.13 nA at 0.25 mV} 760 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=RN w=0.5e-6 l=240e-6 model=rppd body=vss spiceprefix=X b=7 m=1}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l25 lab=split}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l26 lab=inn}
T {same as RP and interleaved with it: rppd at 960 um2 mismatches by 0.1 % sigma, 0.4 nA of differential current where the base current is largest} 1160 295 0 0 0.2 0.2 {}
