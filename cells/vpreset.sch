v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=force}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=sel1}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=sel0}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vcp}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {LADDER, TEN 6K UNITS, 20 UA} -40 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=22.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 -30 1 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 3 0 {name=l2 lab=u9}
T {6k unit, w 1u for matching} 10 45 0 1 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R2 w=1e-6 l=22.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 320 -30 1 0 {name=l3 lab=u9}
C {devices/lab_pin.sym} 320 30 3 0 {name=l4 lab=u8}
T {6k unit} 330 45 0 1 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R3 w=1e-6 l=22.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 640 -30 1 0 {name=l5 lab=u8}
C {devices/lab_pin.sym} 640 30 3 0 {name=l6 lab=t7}
T {tap at 7/10 of vdd} 650 45 0 1 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R4 w=1e-6 l=22.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 960 -30 1 0 {name=l7 lab=t7}
C {devices/lab_pin.sym} 960 30 3 0 {name=l8 lab=t6}
T {tap at 6/10 of vdd} 970 45 0 1 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R5 w=1e-6 l=22.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1280 -30 1 0 {name=l9 lab=t6}
C {devices/lab_pin.sym} 1280 30 3 0 {name=l10 lab=t5}
T {tap at 5/10 of vdd} 1290 45 0 1 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R6 w=1e-6 l=22.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1600 -30 1 0 {name=l11 lab=t5}
C {devices/lab_pin.sym} 1600 30 3 0 {name=l12 lab=t4}
T {tap at 4/10 of vdd} 1610 45 0 1 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R7 w=1e-6 l=22.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1920 -30 1 0 {name=l13 lab=t4}
C {devices/lab_pin.sym} 1920 30 3 0 {name=l14 lab=u3}
T {6k unit} 1930 45 0 1 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=R8 w=1e-6 l=22.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2240 -30 1 0 {name=l15 lab=u3}
C {devices/lab_pin.sym} 2240 30 3 0 {name=l16 lab=u2}
T {6k unit} 2250 45 0 1 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 2560 0 0 0 {name=R9 w=1e-6 l=22.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2560 -30 1 0 {name=l17 lab=u2}
C {devices/lab_pin.sym} 2560 30 3 0 {name=l18 lab=u1}
T {6k unit} 2570 45 0 1 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 2880 0 0 0 {name=R10 w=1e-6 l=22.9e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2880 -30 1 0 {name=l19 lab=u1}
C {devices/lab_pin.sym} 2880 30 3 0 {name=l20 lab=vss}
T {6k unit} 2890 45 0 1 0.16 0.16 {}
T {SELECT AND FORCE INVERTERS} -40 230 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 380 3 0 {name=l21 lab=sel0b}
C {devices/lab_pin.sym} -20 350 0 0 {name=l22 lab=sel0}
C {devices/lab_pin.sym} 20 320 1 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 350 0 1 {name=l24 lab=vdd}
T {inverter, minimum} 10 395 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 520 1 0 {name=l25 lab=sel0b}
C {devices/lab_pin.sym} -20 550 0 0 {name=l26 lab=sel0}
C {devices/lab_pin.sym} 20 580 3 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 550 0 1 {name=l28 lab=vss}
T {inverter, minimum} 10 595 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 350 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 380 3 0 {name=l29 lab=sel1b}
C {devices/lab_pin.sym} 300 350 0 0 {name=l30 lab=sel1}
C {devices/lab_pin.sym} 340 320 1 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 340 350 0 1 {name=l32 lab=vdd}
T {inverter, minimum} 330 395 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 550 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 520 1 0 {name=l33 lab=sel1b}
C {devices/lab_pin.sym} 300 550 0 0 {name=l34 lab=sel1}
C {devices/lab_pin.sym} 340 580 3 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 340 550 0 1 {name=l36 lab=vss}
T {inverter, minimum} 330 595 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 350 0 0 {name=MI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 380 3 0 {name=l37 lab=forceb}
C {devices/lab_pin.sym} 620 350 0 0 {name=l38 lab=force}
C {devices/lab_pin.sym} 660 320 1 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 660 350 0 1 {name=l40 lab=vdd}
T {inverter, minimum} 650 395 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 550 0 0 {name=MI6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 520 1 0 {name=l41 lab=forceb}
C {devices/lab_pin.sym} 620 550 0 0 {name=l42 lab=force}
C {devices/lab_pin.sym} 660 580 3 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 660 550 0 1 {name=l44 lab=vss}
T {inverter, minimum} 650 595 0 1 0.16 0.16 {}
T {TAP MULTIPLEXER AND OUTPUT GATE} 860 230 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 320 1 0 {name=l45 lab=ma}
C {devices/lab_pin.sym} 880 350 0 0 {name=l46 lab=sel0b}
C {devices/lab_pin.sym} 920 380 3 0 {name=l47 lab=t4}
C {devices/lab_pin.sym} 920 350 0 1 {name=l48 lab=vss}
T {0.4 vdd when sel0 low, the three gates add 2.6k to the 15k ladder} 910 395 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 550 0 0 {name=MP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 580 3 0 {name=l49 lab=ma}
C {devices/lab_pin.sym} 880 550 0 0 {name=l50 lab=sel0}
C {devices/lab_pin.sym} 920 520 1 0 {name=l51 lab=t4}
C {devices/lab_pin.sym} 920 550 0 1 {name=l52 lab=vdd}
T {PMOS half, twice the NMOS} 910 595 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 350 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 320 1 0 {name=l53 lab=ma}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l54 lab=sel0}
C {devices/lab_pin.sym} 1240 380 3 0 {name=l55 lab=t5}
C {devices/lab_pin.sym} 1240 350 0 1 {name=l56 lab=vss}
T {0.5 vdd when sel0 high} 1230 395 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 550 0 0 {name=MP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 580 3 0 {name=l57 lab=ma}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l58 lab=sel0b}
C {devices/lab_pin.sym} 1240 520 1 0 {name=l59 lab=t5}
C {devices/lab_pin.sym} 1240 550 0 1 {name=l60 lab=vdd}
T {PMOS half, twice the NMOS} 1230 595 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 350 0 0 {name=MN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 320 1 0 {name=l61 lab=mb}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l62 lab=sel0b}
C {devices/lab_pin.sym} 1560 380 3 0 {name=l63 lab=t6}
C {devices/lab_pin.sym} 1560 350 0 1 {name=l64 lab=vss}
T {0.6 vdd when sel0 low} 1550 395 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 550 0 0 {name=MP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 580 3 0 {name=l65 lab=mb}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l66 lab=sel0}
C {devices/lab_pin.sym} 1560 520 1 0 {name=l67 lab=t6}
C {devices/lab_pin.sym} 1560 550 0 1 {name=l68 lab=vdd}
T {PMOS half, twice the NMOS} 1550 595 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 350 0 0 {name=MN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 320 1 0 {name=l69 lab=mb}
C {devices/lab_pin.sym} 1840 350 0 0 {name=l70 lab=sel0}
C {devices/lab_pin.sym} 1880 380 3 0 {name=l71 lab=t7}
C {devices/lab_pin.sym} 1880 350 0 1 {name=l72 lab=vss}
T {0.7 vdd when sel0 high} 1870 395 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 550 0 0 {name=MP4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 580 3 0 {name=l73 lab=mb}
C {devices/lab_pin.sym} 1840 550 0 0 {name=l74 lab=sel0b}
C {devices/lab_pin.sym} 1880 520 1 0 {name=l75 lab=t7}
C {devices/lab_pin.sym} 1880 550 0 1 {name=l76 lab=vdd}
T {PMOS half, twice the NMOS} 1870 595 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 350 0 0 {name=MN5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 320 1 0 {name=l77 lab=ms}
C {devices/lab_pin.sym} 2160 350 0 0 {name=l78 lab=sel1b}
C {devices/lab_pin.sym} 2200 380 3 0 {name=l79 lab=ma}
C {devices/lab_pin.sym} 2200 350 0 1 {name=l80 lab=vss}
T {lower pair when sel1 low} 2190 395 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 550 0 0 {name=MP5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 580 3 0 {name=l81 lab=ms}
C {devices/lab_pin.sym} 2160 550 0 0 {name=l82 lab=sel1}
C {devices/lab_pin.sym} 2200 520 1 0 {name=l83 lab=ma}
C {devices/lab_pin.sym} 2200 550 0 1 {name=l84 lab=vdd}
T {PMOS half, twice the NMOS} 2190 595 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 350 0 0 {name=MN6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 320 1 0 {name=l85 lab=ms}
C {devices/lab_pin.sym} 2480 350 0 0 {name=l86 lab=sel1}
C {devices/lab_pin.sym} 2520 380 3 0 {name=l87 lab=mb}
C {devices/lab_pin.sym} 2520 350 0 1 {name=l88 lab=vss}
T {upper pair when sel1 high} 2510 395 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 550 0 0 {name=MP6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 580 3 0 {name=l89 lab=ms}
C {devices/lab_pin.sym} 2480 550 0 0 {name=l90 lab=sel1b}
C {devices/lab_pin.sym} 2520 520 1 0 {name=l91 lab=mb}
C {devices/lab_pin.sym} 2520 550 0 1 {name=l92 lab=vdd}
T {PMOS half, twice the NMOS} 2510 595 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 350 0 0 {name=MN7 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2840 320 1 0 {name=l93 lab=vcp}
C {devices/lab_pin.sym} 2800 350 0 0 {name=l94 lab=force}
C {devices/lab_pin.sym} 2840 380 3 0 {name=l95 lab=ms}
C {devices/lab_pin.sym} 2840 350 0 1 {name=l96 lab=vss}
T {output gate, doubled, reverse biased when off} 2830 395 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 550 0 0 {name=MP7 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2840 580 3 0 {name=l97 lab=vcp}
C {devices/lab_pin.sym} 2800 550 0 0 {name=l98 lab=forceb}
C {devices/lab_pin.sym} 2840 520 1 0 {name=l99 lab=ms}
C {devices/lab_pin.sym} 2840 550 0 1 {name=l100 lab=vdd}
T {PMOS half, twice the NMOS} 2830 595 0 1 0.16 0.16 {}
