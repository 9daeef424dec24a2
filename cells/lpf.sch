v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=vcp}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=vtune}
C {devices/iopin.sym} -300 -20 0 0 {name=p3 lab=vss}
T {Loop filter: zero 0.11 MHz, poles near 4 and 12 MHz} -300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=1e-6 l=62e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {16 kohm: sets the zero with C1 and the loop's damping} 20 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l1 lab=vcp}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l2 lab=n1}
C {sg13g2_pr/cap_cmim.sym} 0 40 0 0 {name=C1 model=cap_cmim w=30.0e-6 l=30.0e-6 m=64 spiceprefix=X}
T {87 pF in 64 units of 30 x 30 um} 20 30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 10 0 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -40 0 0 {name=C2 model=cap_cmim w=23.8e-6 l=23.8e-6 m=1 spiceprefix=X}
T {0.85 pF: second pole near 12 MHz} 220 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l5 lab=vcp}
C {devices/lab_pin.sym} 200 -10 0 0 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R3 w=1e-6 l=105e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {27 kohm: third pole near 4 MHz with C3 and the varactor, so the modulator's noise is filtered at ff} 420 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l7 lab=vcp}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l8 lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 600 -40 0 0 {name=C3 model=cap_cmim w=21.7e-6 l=21.7e-6 m=1 spiceprefix=X}
T {0.71 pF: with the 0.6 to 0.8 pF that the two-half varactor puts on vtune it keeps the third pole near 4 MHz} 620 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l9 lab=vtune}
C {devices/lab_pin.sym} 600 -10 0 0 {name=l10 lab=vss}
