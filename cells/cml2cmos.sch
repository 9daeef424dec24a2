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
C {sg13g2_pr/sg13_lv_nmos.sym} -600 440 0 0 {name=MB l=0.5u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 410 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -620 440 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} -580 470 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -580 440 0 1 {name=l4 lab=vss}
T {four 0.5u by 0.5u unit fingers at 10 uA, long and wide enough to match the tail} -640 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 640 0 0 {name=MT l=0.5u w=64u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 610 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} -620 640 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} -580 670 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -580 640 0 1 {name=l8 lab=vss}
T {128 unit fingers, 0.30 mA into the pair} -640 695 0 0 0.2 0.2 {}
T {INPUT PAIR INTO PMOS DIODES} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {4u, switches fully on the 0.6 V input} -40 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=MN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 170 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 320 200 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 360 230 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 360 200 0 1 {name=l16 lab=vss}
T {4u, switches fully on the 0.6 V input} 300 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MLP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l19 lab=a}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 lab=vdd}
T {8u, 0.75 V below vdd with the whole 0.3 mA} -40 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=MLN l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 360 30 0 1 {name=l23 lab=b}
C {devices/lab_pin.sym} 360 0 0 1 {name=l24 lab=vdd}
T {8u, 0.75 V below vdd with the whole 0.3 mA} 300 55 0 0 0.2 0.2 {}
T {RAIL-TO-RAIL OUTPUT BRANCH} 740 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MUP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=a}
C {devices/lab_pin.sym} 820 30 0 1 {name=l27 lab=x}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 lab=vdd}
T {copies the inp side onto x, 1:1} 760 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=MUN l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l30 lab=b}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l31 lab=n}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l32 lab=vdd}
T {copies the inn side into the nmos mirror, 1:1} 1100 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 200 0 0 {name=MDN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 170 0 1 {name=l33 lab=n}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l34 lab=n}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1160 200 0 1 {name=l36 lab=vss}
T {4u, takes the whole 0.3 mA below 0.75 V} 1100 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MDP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l37 lab=x}
C {devices/lab_pin.sym} 780 200 0 0 {name=l38 lab=n}
C {devices/lab_pin.sym} 820 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l40 lab=vss}
T {pulls x to vss while inn is high, so x swings rail to rail} 760 255 0 0 0.2 0.2 {}
T {OUTPUT INVERTERS} 740 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 780 500 0 0 {name=l42 lab=x}
C {devices/lab_pin.sym} 820 530 0 1 {name=l43 lab=y}
C {devices/lab_pin.sym} 820 500 0 1 {name=l44 lab=vdd}
T {small, to load x lightly} 760 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 1 {name=l45 lab=y}
C {devices/lab_pin.sym} 780 700 0 0 {name=l46 lab=x}
C {devices/lab_pin.sym} 820 730 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 700 0 1 {name=l48 lab=vss}
T {half the pmos, trip near vdd/2} 760 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 500 0 0 {name=MI2P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 470 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l50 lab=y}
C {devices/lab_pin.sym} 1160 530 0 1 {name=l51 lab=out}
C {devices/lab_pin.sym} 1160 500 0 1 {name=l52 lab=vdd}
T {drives the counter clock, 25 fF} 1100 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 700 0 0 {name=MI2N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 670 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l54 lab=y}
C {devices/lab_pin.sym} 1160 730 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1160 700 0 1 {name=l56 lab=vss}
T {half the pmos, trip near vdd/2} 1100 755 0 0 0.2 0.2 {}
