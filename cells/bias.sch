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
T {OUTPUTS, 10 UA EACH, THE PUMP'S FROM THE CORE} 860 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MO1 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 3 0 {name=l51 lab=ib_vco}
C {devices/lab_pin.sym} 880 0 0 0 {name=l52 lab=pr}
C {devices/lab_pin.sym} 920 -30 1 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l54 lab=vdd}
T {1:1 with MPR} 910 45 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 0 0 0 {name=MO2 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 30 3 0 {name=l55 lab=ib_vcobuf}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l56 lab=pr}
C {devices/lab_pin.sym} 1240 -30 1 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l58 lab=vdd}
T {1:1 with MPR} 1230 45 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=MO3 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 30 3 0 {name=l59 lab=ib_pre}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l60 lab=pr}
C {devices/lab_pin.sym} 1560 -30 1 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l62 lab=vdd}
T {1:1 with MPR} 1550 45 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 0 0 0 {name=MO4 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 30 3 0 {name=l63 lab=ib_c2c}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l64 lab=pr}
C {devices/lab_pin.sym} 1880 -30 1 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l66 lab=vdd}
T {1:1 with MPR} 1870 45 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 0 0 0 {name=MO5 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 30 3 0 {name=l67 lab=ib_div32}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l68 lab=pr}
C {devices/lab_pin.sym} 2200 -30 1 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l70 lab=vdd}
T {1:1 with MPR} 2190 45 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MO6 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 30 3 0 {name=l71 lab=ib_out}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l72 lab=pr}
C {devices/lab_pin.sym} 2520 -30 1 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l74 lab=vdd}
T {1:1 with MPR} 2510 45 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 0 0 0 {name=MO7 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2840 30 3 0 {name=l75 lab=ib_cp}
C {devices/lab_pin.sym} 2800 0 0 0 {name=l76 lab=pb}
C {devices/lab_pin.sym} 2840 -30 1 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2840 0 0 1 {name=l78 lab=vdd}
T {1:1 with MP2} 2830 45 0 1 0.16 0.16 {}
T {SWING-REGULATED CURRENT, 0.2 VDD ACROSS A 1U RPPD} -40 1030 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 1150 0 0 {name=RD1 w=0.5e-6 l=186.42e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 1120 1 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 0 1180 3 0 {name=l102 lab=tap}
T {RUNIT 96k, the pump's unit} 10 1195 0 1 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 320 1150 0 0 {name=RD2 w=0.5e-6 l=186.42e-6 model=rppd spiceprefix=X b=0 m=4 body=vss}
C {devices/lab_pin.sym} 320 1120 1 0 {name=l103 lab=tap}
C {devices/lab_pin.sym} 320 1180 3 0 {name=l104 lab=dbot}
T {4 RUNIT in parallel, tap at 0.2 VDD} 330 1195 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1150 0 0 {name=MD l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1180 3 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l106 lab=en}
C {devices/lab_pin.sym} 660 1120 1 0 {name=l107 lab=dbot}
C {devices/lab_pin.sym} 660 1150 0 1 {name=l108 lab=vss}
T {opens the divider when disabled, 80 ohm is 0.3 % of RD2} 650 1195 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1350 0 0 {name=MA5 l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1380 3 0 {name=l109 lab=at}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l110 lab=pb}
C {devices/lab_pin.sym} 20 1320 1 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l112 lab=vdd}
T {amplifier tail, 10 uA from the core} 10 1395 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1350 0 0 {name=MA1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1380 3 0 {name=l113 lab=a1}
C {devices/lab_pin.sym} 300 1350 0 0 {name=l114 lab=tap}
C {devices/lab_pin.sym} 340 1320 1 0 {name=l115 lab=at}
C {devices/lab_pin.sym} 340 1350 0 1 {name=l116 lab=vdd}
T {PMOS pair for 0.24 V input, weak inversion} 330 1395 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1350 0 0 {name=MA2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1380 3 0 {name=l117 lab=ngr}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l118 lab=x}
C {devices/lab_pin.sym} 660 1320 1 0 {name=l119 lab=at}
C {devices/lab_pin.sym} 660 1350 0 1 {name=l120 lab=vdd}
T {matches MA1} 650 1395 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1550 0 0 {name=MA3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1580 3 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 300 1550 0 0 {name=l122 lab=a1}
C {devices/lab_pin.sym} 340 1520 1 0 {name=l123 lab=a1}
C {devices/lab_pin.sym} 340 1550 0 1 {name=l124 lab=vss}
T {mirror load, Vgs near ngr} 330 1595 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1550 0 0 {name=MA4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1580 3 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 620 1550 0 0 {name=l126 lab=a1}
C {devices/lab_pin.sym} 660 1520 1 0 {name=l127 lab=ngr}
C {devices/lab_pin.sym} 660 1550 0 1 {name=l128 lab=vss}
T {matches MA3} 650 1595 0 1 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 960 1550 0 0 {name=CA model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1520 1 0 {name=l129 lab=ngr}
C {devices/lab_pin.sym} 960 1580 3 0 {name=l130 lab=vss}
T {150 fF, dominant pole of the loop} 970 1595 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1350 0 0 {name=MR l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1380 3 0 {name=l131 lab=x}
C {devices/lab_pin.sym} 940 1350 0 0 {name=l132 lab=ngr}
C {devices/lab_pin.sym} 980 1320 1 0 {name=l133 lab=pr}
C {devices/lab_pin.sym} 980 1350 0 1 {name=l134 lab=vss}
T {W/L 40 keeps Vgs below the amplifier's top at ss and -40 C} 970 1395 0 1 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1280 1550 0 0 {name=RR w=1e-6 l=93.82e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1280 1520 1 0 {name=l135 lab=x}
C {devices/lab_pin.sym} 1280 1580 3 0 {name=l136 lab=vss}
T {24k, width of the prescaler and div32 loads} 1290 1595 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1350 0 0 {name=MPR l=2u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1380 3 0 {name=l137 lab=pr}
C {devices/lab_pin.sym} 1260 1350 0 0 {name=l138 lab=pr}
C {devices/lab_pin.sym} 1300 1320 1 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1300 1350 0 1 {name=l140 lab=vdd}
T {diode, same as the outputs} 1290 1395 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1550 0 0 {name=MK3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1580 3 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1580 1550 0 0 {name=l142 lab=enb}
C {devices/lab_pin.sym} 1620 1520 1 0 {name=l143 lab=ngr}
C {devices/lab_pin.sym} 1620 1550 0 1 {name=l144 lab=vss}
T {holds MR off when disabled} 1610 1595 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1350 0 0 {name=MK4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1380 3 0 {name=l145 lab=pr}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l146 lab=en}
C {devices/lab_pin.sym} 1620 1320 1 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1620 1350 0 1 {name=l148 lab=vdd}
T {turns the regulated outputs off when disabled} 1610 1395 0 1 0.16 0.16 {}
