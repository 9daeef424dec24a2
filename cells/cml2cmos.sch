v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=vss}
T {BIAS} -660 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 440 0 0 {name=MB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 410 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -620 440 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} -580 470 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -580 440 0 1 {name=l4 lab=vss}
T {unit finger at 10 uA} -640 495 0 0 0.2 0.2 {}
T {CML STAGE} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP w=0.5e-6 l=2.1e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l6 lab=xn}
T {1.2 kohm, 0.47 V swing} -40 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 0 0 0 {name=RN w=0.5e-6 l=2.1e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 340 30 0 1 {name=l8 lab=xp}
T {1.2 kohm, 0.47 V swing} 300 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=xn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {4u, switches fully on the 0.6 V input} -40 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=MN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 170 0 1 {name=l13 lab=xp}
C {devices/lab_pin.sym} 320 200 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 360 230 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 360 200 0 1 {name=l16 lab=vss}
T {4u, switches fully on the 0.6 V input} 300 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 170 400 0 0 {name=MT l=0.13u w=25u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 190 370 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 150 400 0 0 {name=l18 lab=ib}
C {devices/lab_pin.sym} 190 430 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 190 400 0 1 {name=l20 lab=vss}
T {50 unit fingers, about 0.4 mA at 0.3 V} 130 455 0 0 0.2 0.2 {}
T {SELF-BIASED INVERTER} 740 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l21 lab=xn}
C {devices/lab_pin.sym} 800 30 0 1 {name=l22 lab=y}
T {150 fF, about 85 % of the swing reaches y} 760 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MIP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l23 lab=out}
C {devices/lab_pin.sym} 780 200 0 0 {name=l24 lab=y}
C {devices/lab_pin.sym} 820 170 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 820 200 0 1 {name=l26 lab=vdd}
T {drives the counter clock, 25 fF} 760 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MIN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 780 400 0 0 {name=l28 lab=y}
C {devices/lab_pin.sym} 820 430 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l30 lab=vss}
T {half the pmos, trip near vdd/2} 760 455 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 200 0 0 {name=RF w=0.5e-6 l=115e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1140 170 0 1 {name=l31 lab=y}
C {devices/lab_pin.sym} 1140 230 0 1 {name=l32 lab=out}
T {60 kohm, biases y at the trip point, 10 ns} 1100 125 0 0 0.2 0.2 {}
