v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=mon}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=vss}
T {BIAS} -660 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 420 0 0 {name=MB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 390 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -520 420 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -480 450 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 420 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit finger, 10 uA sets the gate bias of every clocked tail} -540 470 0 0 0.2 0.2 {}
T {STAGE 1 MASTER} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RS1MP w=1e-6 l=7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l6 sig_type=std_logic lab=m1p}
T {1.9 kohm, 0.5 V swing at 310 uA a latch} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 0 0 0 {name=RS1MN w=1e-6 l=7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 30 0 1 {name=l8 sig_type=std_logic lab=m1n}
T {1.9 kohm, 0.5 V swing at 310 uA a latch} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS1MDP l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 sig_type=std_logic lab=m1n}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=s1m_trk}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {6u, gm/Id 9 at 155 uA a side} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=MS1MDN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 170 0 1 {name=l13 sig_type=std_logic lab=m1p}
C {devices/lab_pin.sym} 320 200 0 0 {name=l14 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 360 230 0 1 {name=l15 sig_type=std_logic lab=s1m_trk}
C {devices/lab_pin.sym} 360 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {6u, gm/Id 9 at 155 uA a side} 300 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=MS1MLP l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 1 {name=l17 sig_type=std_logic lab=m1n}
C {devices/lab_pin.sym} 660 200 0 0 {name=l18 sig_type=std_logic lab=m1p}
C {devices/lab_pin.sym} 700 230 0 1 {name=l19 sig_type=std_logic lab=s1m_hld}
C {devices/lab_pin.sym} 700 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {6u, hold gain gm R about 2.6} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 200 0 0 {name=MS1MLN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l21 sig_type=std_logic lab=m1p}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l22 sig_type=std_logic lab=m1n}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l23 sig_type=std_logic lab=s1m_hld}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {6u, hold gain gm R about 2.6} 980 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 170 400 0 0 {name=MS1MCT l=0.13u w=6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 190 370 0 1 {name=l25 sig_type=std_logic lab=s1m_trk}
C {devices/lab_pin.sym} 150 400 0 0 {name=l26 sig_type=std_logic lab=g1p}
C {devices/lab_pin.sym} 190 430 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 190 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {12 MB fingers, 106 uA at rest, no tail device} 130 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 400 0 0 {name=MS1MCH l=0.13u w=6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 370 0 1 {name=l29 sig_type=std_logic lab=s1m_hld}
C {devices/lab_pin.sym} 830 400 0 0 {name=l30 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 870 430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {12 MB fingers, 106 uA at rest, no tail device} 810 450 0 0 0.2 0.2 {}
T {STAGE 1 SLAVE} 1360 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1420 0 0 0 {name=RS1SP w=1e-6 l=7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l34 sig_type=std_logic lab=s1p}
T {1.9 kohm, 0.5 V swing at 310 uA a latch} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 0 0 0 {name=RS1SN w=1e-6 l=7e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1760 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 30 0 1 {name=l36 sig_type=std_logic lab=s1n}
T {1.9 kohm, 0.5 V swing at 310 uA a latch} 1720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 200 0 0 {name=MS1SDP l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 170 0 1 {name=l37 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 1400 200 0 0 {name=l38 sig_type=std_logic lab=m1p}
C {devices/lab_pin.sym} 1440 230 0 1 {name=l39 sig_type=std_logic lab=s1s_trk}
C {devices/lab_pin.sym} 1440 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {6u, gm/Id 9 at 155 uA a side} 1380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MS1SDN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 170 0 1 {name=l41 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l42 sig_type=std_logic lab=m1n}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l43 sig_type=std_logic lab=s1s_trk}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {6u, gm/Id 9 at 155 uA a side} 1720 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MS1SLP l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l45 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l46 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l47 sig_type=std_logic lab=s1s_hld}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {6u, hold gain gm R about 2.6} 2060 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 200 0 0 {name=MS1SLN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 170 0 1 {name=l49 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l50 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 2460 230 0 1 {name=l51 sig_type=std_logic lab=s1s_hld}
C {devices/lab_pin.sym} 2460 200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {6u, hold gain gm R about 2.6} 2400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 400 0 0 {name=MS1SCT l=0.13u w=6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1610 370 0 1 {name=l53 sig_type=std_logic lab=s1s_trk}
C {devices/lab_pin.sym} 1570 400 0 0 {name=l54 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 1610 430 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1610 400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {12 MB fingers, 106 uA at rest, no tail device} 1550 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2270 400 0 0 {name=MS1SCH l=0.13u w=6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2290 370 0 1 {name=l57 sig_type=std_logic lab=s1s_hld}
C {devices/lab_pin.sym} 2250 400 0 0 {name=l58 sig_type=std_logic lab=g1p}
C {devices/lab_pin.sym} 2290 430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2290 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {12 MB fingers, 106 uA at rest, no tail device} 2230 450 0 0 0.2 0.2 {}
T {STAGE 1 CLOCK COUPLING} 2780 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2840 0 0 0 {name=CK1P model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2840 -30 0 1 {name=l61 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2840 30 0 1 {name=l62 sig_type=std_logic lab=g1p}
T {96 fF, passes 84 % of the input swing} 2800 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3180 0 0 0 {name=CK1N model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3180 -30 0 1 {name=l63 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 3180 30 0 1 {name=l64 sig_type=std_logic lab=g1n}
T {96 fF, passes 84 % of the input swing} 3140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2840 200 0 0 {name=RK1P w=0.5e-6 l=20e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2840 170 0 1 {name=l65 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2840 230 0 1 {name=l66 sig_type=std_logic lab=g1p}
T {10.5 kohm, high-pass near 0.13 GHz} 2800 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3180 200 0 0 {name=RK1N w=0.5e-6 l=20e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 3180 170 0 1 {name=l67 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3180 230 0 1 {name=l68 sig_type=std_logic lab=g1n}
T {10.5 kohm, high-pass near 0.13 GHz} 3140 250 0 0 0.2 0.2 {}
T {STAGE 2 MASTER} -60 780 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RS2MP w=0.5e-6 l=6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 870 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 930 0 1 {name=l70 sig_type=std_logic lab=m2p}
T {3.2 kohm, 2.2 kohm fails at ss with 70 % input} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 900 0 0 {name=RS2MN w=0.5e-6 l=6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 340 870 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 930 0 1 {name=l72 sig_type=std_logic lab=m2n}
T {3.2 kohm, 2.2 kohm fails at ss with 70 % input} 300 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MS2MDP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l73 sig_type=std_logic lab=m2n}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l74 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l75 sig_type=std_logic lab=s2m_trk}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l76 sig_type=std_logic lab=vss}
T {3u, gm/Id 8.5 at 107 uA a side} -40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1100 0 0 {name=MS2MDN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l77 sig_type=std_logic lab=m2p}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l78 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 360 1130 0 1 {name=l79 sig_type=std_logic lab=s2m_trk}
C {devices/lab_pin.sym} 360 1100 0 1 {name=l80 sig_type=std_logic lab=vss}
T {3u, gm/Id 8.5 at 107 uA a side} 300 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1100 0 0 {name=MS2MLP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l81 sig_type=std_logic lab=m2n}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l82 sig_type=std_logic lab=m2p}
C {devices/lab_pin.sym} 700 1130 0 1 {name=l83 sig_type=std_logic lab=s2m_hld}
C {devices/lab_pin.sym} 700 1100 0 1 {name=l84 sig_type=std_logic lab=vss}
T {3u, hold gain gm R about 2.9} 640 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1100 0 0 {name=MS2MLN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l85 sig_type=std_logic lab=m2p}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l86 sig_type=std_logic lab=m2n}
C {devices/lab_pin.sym} 1040 1130 0 1 {name=l87 sig_type=std_logic lab=s2m_hld}
C {devices/lab_pin.sym} 1040 1100 0 1 {name=l88 sig_type=std_logic lab=vss}
T {3u, hold gain gm R about 2.9} 980 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 170 1300 0 0 {name=MS2MCT l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 190 1270 0 1 {name=l89 sig_type=std_logic lab=s2m_trk}
C {devices/lab_pin.sym} 150 1300 0 0 {name=l90 sig_type=std_logic lab=g2p}
C {devices/lab_pin.sym} 190 1330 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 190 1300 0 1 {name=l92 sig_type=std_logic lab=vss}
T {8 MB fingers, 68 uA at rest, no tail device} 130 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1300 0 0 {name=MS2MCH l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 1270 0 1 {name=l93 sig_type=std_logic lab=s2m_hld}
C {devices/lab_pin.sym} 830 1300 0 0 {name=l94 sig_type=std_logic lab=g2n}
C {devices/lab_pin.sym} 870 1330 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 1300 0 1 {name=l96 sig_type=std_logic lab=vss}
T {8 MB fingers, 68 uA at rest, no tail device} 810 1350 0 0 0.2 0.2 {}
T {STAGE 2 SLAVE} 1360 780 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1420 900 0 0 {name=RS2SP w=0.5e-6 l=6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l98 sig_type=std_logic lab=s2p}
T {3.2 kohm, 2.2 kohm fails at ss with 70 % input} 1380 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 900 0 0 {name=RS2SN w=0.5e-6 l=6e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1760 870 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 930 0 1 {name=l100 sig_type=std_logic lab=s2n}
T {3.2 kohm, 2.2 kohm fails at ss with 70 % input} 1720 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1100 0 0 {name=MS2SDP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 1070 0 1 {name=l101 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 1400 1100 0 0 {name=l102 sig_type=std_logic lab=m2p}
C {devices/lab_pin.sym} 1440 1130 0 1 {name=l103 sig_type=std_logic lab=s2s_trk}
C {devices/lab_pin.sym} 1440 1100 0 1 {name=l104 sig_type=std_logic lab=vss}
T {3u, gm/Id 8.5 at 107 uA a side} 1380 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1100 0 0 {name=MS2SDN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1070 0 1 {name=l105 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 1740 1100 0 0 {name=l106 sig_type=std_logic lab=m2n}
C {devices/lab_pin.sym} 1780 1130 0 1 {name=l107 sig_type=std_logic lab=s2s_trk}
C {devices/lab_pin.sym} 1780 1100 0 1 {name=l108 sig_type=std_logic lab=vss}
T {3u, gm/Id 8.5 at 107 uA a side} 1720 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=MS2SLP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l109 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l110 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l111 sig_type=std_logic lab=s2s_hld}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=l112 sig_type=std_logic lab=vss}
T {3u, hold gain gm R about 2.9} 2060 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1100 0 0 {name=MS2SLN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 1070 0 1 {name=l113 sig_type=std_logic lab=s2p}
C {devices/lab_pin.sym} 2420 1100 0 0 {name=l114 sig_type=std_logic lab=s2n}
C {devices/lab_pin.sym} 2460 1130 0 1 {name=l115 sig_type=std_logic lab=s2s_hld}
C {devices/lab_pin.sym} 2460 1100 0 1 {name=l116 sig_type=std_logic lab=vss}
T {3u, hold gain gm R about 2.9} 2400 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 1300 0 0 {name=MS2SCT l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1610 1270 0 1 {name=l117 sig_type=std_logic lab=s2s_trk}
C {devices/lab_pin.sym} 1570 1300 0 0 {name=l118 sig_type=std_logic lab=g2n}
C {devices/lab_pin.sym} 1610 1330 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1610 1300 0 1 {name=l120 sig_type=std_logic lab=vss}
T {8 MB fingers, 68 uA at rest, no tail device} 1550 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2270 1300 0 0 {name=MS2SCH l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2290 1270 0 1 {name=l121 sig_type=std_logic lab=s2s_hld}
C {devices/lab_pin.sym} 2250 1300 0 0 {name=l122 sig_type=std_logic lab=g2p}
C {devices/lab_pin.sym} 2290 1330 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2290 1300 0 1 {name=l124 sig_type=std_logic lab=vss}
T {8 MB fingers, 68 uA at rest, no tail device} 2230 1350 0 0 0.2 0.2 {}
T {STAGE 2 CLOCK COUPLING} 2780 780 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2840 900 0 0 {name=CK2P model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2840 870 0 1 {name=l125 sig_type=std_logic lab=m1p}
C {devices/lab_pin.sym} 2840 930 0 1 {name=l126 sig_type=std_logic lab=g2p}
T {54 fF, passes 76 % of the stage 1 swing} 2800 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3180 900 0 0 {name=CK2N model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3180 870 0 1 {name=l127 sig_type=std_logic lab=m1n}
C {devices/lab_pin.sym} 3180 930 0 1 {name=l128 sig_type=std_logic lab=g2n}
T {54 fF, passes 76 % of the stage 1 swing} 3140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2840 1100 0 0 {name=RK2P w=0.5e-6 l=20e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2840 1070 0 1 {name=l129 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2840 1130 0 1 {name=l130 sig_type=std_logic lab=g2p}
T {10.5 kohm, high-pass near 0.21 GHz} 2800 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3180 1100 0 0 {name=RK2N w=0.5e-6 l=20e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 3180 1070 0 1 {name=l131 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3180 1130 0 1 {name=l132 sig_type=std_logic lab=g2n}
T {10.5 kohm, high-pass near 0.21 GHz} 3140 1150 0 0 0.2 0.2 {}
T {CML TO CMOS} -60 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CC model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l133 sig_type=std_logic lab=m2p}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l134 sig_type=std_logic lab=acin}
T {54 fF, 10x the inverter gate} -40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 1800 0 0 {name=RF w=0.5e-6 l=40e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 340 1770 0 1 {name=l135 sig_type=std_logic lab=acout}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l136 sig_type=std_logic lab=acin}
T {21 kohm, holds the inverter at its trip point} 300 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MACP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l137 sig_type=std_logic lab=acout}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l138 sig_type=std_logic lab=acin}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {P 2x N, trip point near mid-rail} -40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MACN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l141 sig_type=std_logic lab=acout}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l142 sig_type=std_logic lab=acin}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l144 sig_type=std_logic lab=vss}
T {P 2x N, trip point near mid-rail} -40 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2000 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1970 0 1 {name=l145 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l146 sig_type=std_logic lab=acout}
C {devices/lab_pin.sym} 360 2030 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 2000 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {squares the first TSPC clock} 300 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2200 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 2170 0 1 {name=l149 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l150 sig_type=std_logic lab=acout}
C {devices/lab_pin.sym} 360 2230 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 2200 0 1 {name=l152 sig_type=std_logic lab=vss}
T {squares the first TSPC clock} 300 2250 0 0 0.2 0.2 {}
T {TSPC DIVIDE BY 2, FIRST} 680 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1800 0 0 {name=MTA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1770 0 1 {name=l153 sig_type=std_logic lab=ta_p1}
C {devices/lab_pin.sym} 720 1800 0 0 {name=l154 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 760 1830 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 1800 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {2u, two in series} 700 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 2000 0 0 {name=MTA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1970 0 1 {name=l157 sig_type=std_logic lab=ta_n1}
C {devices/lab_pin.sym} 720 2000 0 0 {name=l158 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 760 2030 0 1 {name=l159 sig_type=std_logic lab=ta_p1}
C {devices/lab_pin.sym} 760 2000 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {2u, two in series} 700 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 2200 0 0 {name=MTA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 2170 0 1 {name=l161 sig_type=std_logic lab=ta_n1}
C {devices/lab_pin.sym} 720 2200 0 0 {name=l162 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 760 2230 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 2200 0 1 {name=l164 sig_type=std_logic lab=vss}
T {0.5u, single pull-down} 700 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1800 0 0 {name=MTA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1770 0 1 {name=l165 sig_type=std_logic lab=ta_n2}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l166 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 1100 1830 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 1800 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {1u precharge} 1040 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2000 0 0 {name=MTA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1970 0 1 {name=l169 sig_type=std_logic lab=ta_n2}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=l170 sig_type=std_logic lab=ta_n1}
C {devices/lab_pin.sym} 1100 2030 0 1 {name=l171 sig_type=std_logic lab=ta_s2}
C {devices/lab_pin.sym} 1100 2000 0 1 {name=l172 sig_type=std_logic lab=vss}
T {1u, two in series} 1040 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2200 0 0 {name=MTA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2170 0 1 {name=l173 sig_type=std_logic lab=ta_s2}
C {devices/lab_pin.sym} 1060 2200 0 0 {name=l174 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 1100 2230 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 2200 0 1 {name=l176 sig_type=std_logic lab=vss}
T {1u, two in series} 1040 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1800 0 0 {name=MTA7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 1770 0 1 {name=l177 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 1400 1800 0 0 {name=l178 sig_type=std_logic lab=ta_n2}
C {devices/lab_pin.sym} 1440 1830 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 1800 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {1u output pull-up} 1380 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 2000 0 0 {name=MTA8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 1970 0 1 {name=l181 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 1400 2000 0 0 {name=l182 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 1440 2030 0 1 {name=l183 sig_type=std_logic lab=ta_s3}
C {devices/lab_pin.sym} 1440 2000 0 1 {name=l184 sig_type=std_logic lab=vss}
T {1u, two in series} 1380 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 2200 0 0 {name=MTA9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 2170 0 1 {name=l185 sig_type=std_logic lab=ta_s3}
C {devices/lab_pin.sym} 1400 2200 0 0 {name=l186 sig_type=std_logic lab=ta_n2}
C {devices/lab_pin.sym} 1440 2230 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 2200 0 1 {name=l188 sig_type=std_logic lab=vss}
T {1u, two in series} 1380 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1800 0 0 {name=MTAIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1770 0 1 {name=l189 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 1740 1800 0 0 {name=l190 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 1780 1830 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 1800 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {keeps the next clock off the dynamic output} 1720 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2000 0 0 {name=MTAIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1970 0 1 {name=l193 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 1740 2000 0 0 {name=l194 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 1780 2030 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 2000 0 1 {name=l196 sig_type=std_logic lab=vss}
T {keeps the next clock off the dynamic output} 1720 2050 0 0 0.2 0.2 {}
T {TSPC DIVIDE BY 2, SECOND} 2100 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1800 0 0 {name=MTB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1770 0 1 {name=l197 sig_type=std_logic lab=tb_p1}
C {devices/lab_pin.sym} 2140 1800 0 0 {name=l198 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2180 1830 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 1800 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {2u, two in series} 2120 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2000 0 0 {name=MTB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1970 0 1 {name=l201 sig_type=std_logic lab=tb_n1}
C {devices/lab_pin.sym} 2140 2000 0 0 {name=l202 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 2180 2030 0 1 {name=l203 sig_type=std_logic lab=tb_p1}
C {devices/lab_pin.sym} 2180 2000 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {2u, two in series} 2120 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2200 0 0 {name=MTB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 2170 0 1 {name=l205 sig_type=std_logic lab=tb_n1}
C {devices/lab_pin.sym} 2140 2200 0 0 {name=l206 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2180 2230 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 2200 0 1 {name=l208 sig_type=std_logic lab=vss}
T {0.5u, single pull-down} 2120 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1800 0 0 {name=MTB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1770 0 1 {name=l209 sig_type=std_logic lab=tb_n2}
C {devices/lab_pin.sym} 2480 1800 0 0 {name=l210 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 2520 1830 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 1800 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {1u precharge} 2460 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2000 0 0 {name=MTB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 1970 0 1 {name=l213 sig_type=std_logic lab=tb_n2}
C {devices/lab_pin.sym} 2480 2000 0 0 {name=l214 sig_type=std_logic lab=tb_n1}
C {devices/lab_pin.sym} 2520 2030 0 1 {name=l215 sig_type=std_logic lab=tb_s2}
C {devices/lab_pin.sym} 2520 2000 0 1 {name=l216 sig_type=std_logic lab=vss}
T {1u, two in series} 2460 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2200 0 0 {name=MTB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 2170 0 1 {name=l217 sig_type=std_logic lab=tb_s2}
C {devices/lab_pin.sym} 2480 2200 0 0 {name=l218 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 2520 2230 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 2200 0 1 {name=l220 sig_type=std_logic lab=vss}
T {1u, two in series} 2460 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 1800 0 0 {name=MTB7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2860 1770 0 1 {name=l221 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2820 1800 0 0 {name=l222 sig_type=std_logic lab=tb_n2}
C {devices/lab_pin.sym} 2860 1830 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2860 1800 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {1u output pull-up} 2800 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 2000 0 0 {name=MTB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2860 1970 0 1 {name=l225 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2820 2000 0 0 {name=l226 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} 2860 2030 0 1 {name=l227 sig_type=std_logic lab=tb_s3}
C {devices/lab_pin.sym} 2860 2000 0 1 {name=l228 sig_type=std_logic lab=vss}
T {1u, two in series} 2800 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 2200 0 0 {name=MTB9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2860 2170 0 1 {name=l229 sig_type=std_logic lab=tb_s3}
C {devices/lab_pin.sym} 2820 2200 0 0 {name=l230 sig_type=std_logic lab=tb_n2}
C {devices/lab_pin.sym} 2860 2230 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 2200 0 1 {name=l232 sig_type=std_logic lab=vss}
T {1u, two in series} 2800 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 1800 0 0 {name=MTBIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 1770 0 1 {name=l233 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 3160 1800 0 0 {name=l234 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3200 1830 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3200 1800 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {keeps the next clock off the dynamic output} 3140 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 2000 0 0 {name=MTBIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 1970 0 1 {name=l237 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 3160 2000 0 0 {name=l238 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3200 2030 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 2000 0 1 {name=l240 sig_type=std_logic lab=vss}
T {keeps the next clock off the dynamic output} 3140 2050 0 0 0.2 0.2 {}
T {TSPC DIVIDE BY 2, THIRD} 680 2580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 2700 0 0 {name=MTC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 2670 0 1 {name=l241 sig_type=std_logic lab=tc_p1}
C {devices/lab_pin.sym} 720 2700 0 0 {name=l242 sig_type=std_logic lab=qc}
C {devices/lab_pin.sym} 760 2730 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 2700 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {2u, two in series} 700 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 2900 0 0 {name=MTC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 2870 0 1 {name=l245 sig_type=std_logic lab=tc_n1}
C {devices/lab_pin.sym} 720 2900 0 0 {name=l246 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 760 2930 0 1 {name=l247 sig_type=std_logic lab=tc_p1}
C {devices/lab_pin.sym} 760 2900 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {2u, two in series} 700 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 3100 0 0 {name=MTC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 3070 0 1 {name=l249 sig_type=std_logic lab=tc_n1}
C {devices/lab_pin.sym} 720 3100 0 0 {name=l250 sig_type=std_logic lab=qc}
C {devices/lab_pin.sym} 760 3130 0 1 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 3100 0 1 {name=l252 sig_type=std_logic lab=vss}
T {0.5u, single pull-down} 700 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2700 0 0 {name=MTC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2670 0 1 {name=l253 sig_type=std_logic lab=tc_n2}
C {devices/lab_pin.sym} 1060 2700 0 0 {name=l254 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 1100 2730 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2700 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {1u precharge} 1040 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2900 0 0 {name=MTC5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2870 0 1 {name=l257 sig_type=std_logic lab=tc_n2}
C {devices/lab_pin.sym} 1060 2900 0 0 {name=l258 sig_type=std_logic lab=tc_n1}
C {devices/lab_pin.sym} 1100 2930 0 1 {name=l259 sig_type=std_logic lab=tc_s2}
C {devices/lab_pin.sym} 1100 2900 0 1 {name=l260 sig_type=std_logic lab=vss}
T {1u, two in series} 1040 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3100 0 0 {name=MTC6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 3070 0 1 {name=l261 sig_type=std_logic lab=tc_s2}
C {devices/lab_pin.sym} 1060 3100 0 0 {name=l262 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 1100 3130 0 1 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 3100 0 1 {name=l264 sig_type=std_logic lab=vss}
T {1u, two in series} 1040 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 2700 0 0 {name=MTC7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 2670 0 1 {name=l265 sig_type=std_logic lab=qc}
C {devices/lab_pin.sym} 1400 2700 0 0 {name=l266 sig_type=std_logic lab=tc_n2}
C {devices/lab_pin.sym} 1440 2730 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 2700 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {1u output pull-up} 1380 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 2900 0 0 {name=MTC8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 2870 0 1 {name=l269 sig_type=std_logic lab=qc}
C {devices/lab_pin.sym} 1400 2900 0 0 {name=l270 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 1440 2930 0 1 {name=l271 sig_type=std_logic lab=tc_s3}
C {devices/lab_pin.sym} 1440 2900 0 1 {name=l272 sig_type=std_logic lab=vss}
T {1u, two in series} 1380 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 3100 0 0 {name=MTC9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 3070 0 1 {name=l273 sig_type=std_logic lab=tc_s3}
C {devices/lab_pin.sym} 1400 3100 0 0 {name=l274 sig_type=std_logic lab=tc_n2}
C {devices/lab_pin.sym} 1440 3130 0 1 {name=l275 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 3100 0 1 {name=l276 sig_type=std_logic lab=vss}
T {1u, two in series} 1380 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2700 0 0 {name=MTCIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 2670 0 1 {name=l277 sig_type=std_logic lab=qcb}
C {devices/lab_pin.sym} 1740 2700 0 0 {name=l278 sig_type=std_logic lab=qc}
C {devices/lab_pin.sym} 1780 2730 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 2700 0 1 {name=l280 sig_type=std_logic lab=vdd}
T {keeps the next clock off the dynamic output} 1720 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2900 0 0 {name=MTCIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 2870 0 1 {name=l281 sig_type=std_logic lab=qcb}
C {devices/lab_pin.sym} 1740 2900 0 0 {name=l282 sig_type=std_logic lab=qc}
C {devices/lab_pin.sym} 1780 2930 0 1 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 2900 0 1 {name=l284 sig_type=std_logic lab=vss}
T {keeps the next clock off the dynamic output} 1720 2950 0 0 0.2 0.2 {}
T {MON BUFFER} 2100 2580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2700 0 0 {name=MOP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 2670 0 1 {name=l285 sig_type=std_logic lab=mon}
C {devices/lab_pin.sym} 2140 2700 0 0 {name=l286 sig_type=std_logic lab=qcb}
C {devices/lab_pin.sym} 2180 2730 0 1 {name=l287 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 2700 0 1 {name=l288 sig_type=std_logic lab=vdd}
T {4u, 80 ps edges at tt into the monitor input} 2120 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2900 0 0 {name=MON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 2870 0 1 {name=l289 sig_type=std_logic lab=mon}
C {devices/lab_pin.sym} 2140 2900 0 0 {name=l290 sig_type=std_logic lab=qcb}
C {devices/lab_pin.sym} 2180 2930 0 1 {name=l291 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 2900 0 1 {name=l292 sig_type=std_logic lab=vss}
T {2u, 80 ps edges at tt into the monitor input} 2120 2950 0 0 0.2 0.2 {}
