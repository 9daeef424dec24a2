v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=ib_vco}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=ib_vcobuf}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ib_pre}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ib_c2c}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ib_div32}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=ib_out}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ib_cp}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {CONSTANT-GM CORE, 10 UA A BRANCH} -40 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 3 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 20 -30 1 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {10 uA, Vsg 0.55 V, L 2u for supply rejection} 10 45 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP2 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 30 3 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 340 -30 1 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
T {diode, same as MP1 and the outputs} 330 45 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 1 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 20 230 3 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {unit, weak inversion at 10 uA} 10 245 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MN2 l=4u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 170 1 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} 300 200 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 340 230 3 0 {name=l15 lab=rs}
C {devices/lab_pin.sym} 340 200 0 1 {name=l16 lab=vss}
T {8 units, sets the gm with RB} 330 245 0 1 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 320 400 0 0 {name=RB w=1e-6 l=63e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 320 370 1 0 {name=l17 lab=rs}
C {devices/lab_pin.sym} 320 430 3 0 {name=l18 lab=vss}
T {sets 10 uA, gm of MN1 tracks 1/RB} 330 445 0 1 0.16 0.16 {}
T {START-UP AND ENABLE} -40 530 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=MEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 680 3 0 {name=l19 lab=enb}
C {devices/lab_pin.sym} -20 650 0 0 {name=l20 lab=en}
C {devices/lab_pin.sym} 20 620 1 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 20 650 0 1 {name=l22 lab=vdd}
T {enable inverter, minimum} 10 695 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MEN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 820 1 0 {name=l23 lab=enb}
C {devices/lab_pin.sym} -20 850 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 20 880 3 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 850 0 1 {name=l26 lab=vss}
T {enable inverter, minimum} 10 895 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 650 0 0 {name=MS1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 680 3 0 {name=l27 lab=st}
C {devices/lab_pin.sym} 300 650 0 0 {name=l28 lab=enb}
C {devices/lab_pin.sym} 340 620 1 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 340 650 0 1 {name=l30 lab=vdd}
T {weak pull-up, about 1 uA} 330 695 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 850 0 0 {name=MS2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 820 1 0 {name=l31 lab=st}
C {devices/lab_pin.sym} 300 850 0 0 {name=l32 lab=n1}
C {devices/lab_pin.sym} 340 880 3 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 340 850 0 1 {name=l34 lab=vss}
T {10 uA copy pulls st low once running} 330 895 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 850 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 820 1 0 {name=l35 lab=pb}
C {devices/lab_pin.sym} 620 850 0 0 {name=l36 lab=st}
C {devices/lab_pin.sym} 660 880 3 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 660 850 0 1 {name=l38 lab=vss}
T {kicks pb low while st is high} 650 895 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 650 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 620 1 0 {name=l39 lab=st}
C {devices/lab_pin.sym} 620 650 0 0 {name=l40 lab=enb}
C {devices/lab_pin.sym} 660 680 3 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 660 650 0 1 {name=l42 lab=vss}
T {holds st low when disabled} 650 695 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 650 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 680 3 0 {name=l43 lab=pb}
C {devices/lab_pin.sym} 940 650 0 0 {name=l44 lab=en}
C {devices/lab_pin.sym} 980 620 1 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 980 650 0 1 {name=l46 lab=vdd}
T {turns every PMOS off when disabled} 970 695 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 850 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 820 1 0 {name=l47 lab=n1}
C {devices/lab_pin.sym} 940 850 0 0 {name=l48 lab=enb}
C {devices/lab_pin.sym} 980 880 3 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 980 850 0 1 {name=l50 lab=vss}
T {holds the NMOS side off when disabled} 970 895 0 1 0.16 0.16 {}
T {OUTPUTS, 10 UA EACH} 860 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MO1 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 3 0 {name=l51 lab=ib_vco}
C {devices/lab_pin.sym} 880 0 0 0 {name=l52 lab=pb}
C {devices/lab_pin.sym} 920 -30 1 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l54 lab=vdd}
T {1:1 with MP2} 910 45 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 0 0 0 {name=MO2 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 30 3 0 {name=l55 lab=ib_vcobuf}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l56 lab=pb}
C {devices/lab_pin.sym} 1240 -30 1 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l58 lab=vdd}
T {1:1 with MP2} 1230 45 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=MO3 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 30 3 0 {name=l59 lab=ib_pre}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l60 lab=pb}
C {devices/lab_pin.sym} 1560 -30 1 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l62 lab=vdd}
T {1:1 with MP2} 1550 45 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 0 0 0 {name=MO4 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 30 3 0 {name=l63 lab=ib_c2c}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l64 lab=pb}
C {devices/lab_pin.sym} 1880 -30 1 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l66 lab=vdd}
T {1:1 with MP2} 1870 45 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 0 0 0 {name=MO5 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 30 3 0 {name=l67 lab=ib_div32}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l68 lab=pb}
C {devices/lab_pin.sym} 2200 -30 1 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l70 lab=vdd}
T {1:1 with MP2} 2190 45 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MO6 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 30 3 0 {name=l71 lab=ib_out}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l72 lab=pb}
C {devices/lab_pin.sym} 2520 -30 1 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l74 lab=vdd}
T {1:1 with MP2} 2510 45 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 0 0 0 {name=MO7 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2840 30 3 0 {name=l75 lab=ib_cp}
C {devices/lab_pin.sym} 2800 0 0 0 {name=l76 lab=pb}
C {devices/lab_pin.sym} 2840 -30 1 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2840 0 0 1 {name=l78 lab=vdd}
T {1:1 with MP2} 2830 45 0 1 0.16 0.16 {}
