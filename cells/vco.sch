v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1300 -400 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -1300 -360 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -1300 -320 0 0 {name=p3 lab=vtune}
C {devices/ipin.sym} -1300 -280 0 0 {name=p4 lab=band4}
C {devices/ipin.sym} -1300 -240 0 0 {name=p5 lab=band3}
C {devices/ipin.sym} -1300 -200 0 0 {name=p6 lab=band2}
C {devices/ipin.sym} -1300 -160 0 0 {name=p7 lab=band1}
C {devices/ipin.sym} -1300 -120 0 0 {name=p8 lab=band0}
C {devices/ipin.sym} -1300 -80 0 0 {name=p9 lab=ib}
C {devices/iopin.sym} -1300 -40 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -1300 0 0 0 {name=p11 lab=vss}
T {PORTS} -1320 -480 0 0 0.4 0.4 {}
T {TAIL MIRROR} -1100 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 500 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 470 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -1120 500 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} -1080 530 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -1080 500 0 1 {name=l4 lab=vss}
T {diode for the 10 uA reference} -980 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 700 0 0 {name=M2 l=1u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 670 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} -1120 700 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} -1080 730 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -1080 700 0 1 {name=l8 lab=vss}
T {20 units, 200 uA} -980 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 500 0 0 {name=M3 l=1u w=2u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 470 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -720 500 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} -680 530 0 1 {name=l11 lab=pbias}
C {devices/lab_pin.sym} -680 500 0 1 {name=l12 lab=vdd}
T {diode, L 1u for matching} -580 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 700 0 0 {name=M4 l=1u w=2u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 670 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -720 700 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} -680 730 0 1 {name=l15 lab=nbias}
C {devices/lab_pin.sym} -680 700 0 1 {name=l16 lab=vdd}
T {200 uA into M5} -580 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 900 0 0 {name=M5 l=0.5u w=4u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 870 0 1 {name=l17 lab=nbias}
C {devices/lab_pin.sym} -720 900 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} -680 930 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -680 900 0 1 {name=l20 lab=vss}
T {200 uA diode, 1/gm far below R16} -580 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 900 0 0 {name=M6 l=0.5u w=4u ng=1 m=260 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1080 870 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} -1120 900 0 0 {name=l22 lab=tailgate}
C {devices/lab_pin.sym} -1080 930 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -1080 900 0 1 {name=l24 lab=vss}
T {13 units of M5, 2.6 mA, L 0.5u saturates at 0.18 V} -980 890 0 0 0.2 0.2 {}
T {TAIL GATE FILTER} -1100 1050 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -1100 1200 0 0 {name=R16 w=0.5e-6 l=480e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} -1100 1170 0 1 {name=l207 lab=nbias}
C {devices/lab_pin.sym} -1100 1230 0 1 {name=l208 lab=tailgate}
T {250 kOhm, 225 kOhm at res_bcs} -980 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 1200 0 0 {name=C15 model=cap_cmim w=30u l=30u m=15 spiceprefix=X}
C {devices/lab_pin.sym} -700 1170 0 1 {name=l209 lab=tailgate}
C {devices/lab_pin.sym} -700 1230 0 1 {name=l210 lab=vss}
T {20 pF. R16's own noise sets the tail noise near 1 MHz and falls as R16 and C15 grow, so both are large. About 6 us with the tail gate} -580 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 500 0 0 {name=C16 model=cap_cmim w=30u l=30u m=2 spiceprefix=X}
C {devices/lab_pin.sym} -300 470 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} -300 530 0 1 {name=l212 lab=pbias}
T {2.7 pF to vdd, so M4 holds its Vsg when vdd moves} -180 490 0 0 0.2 0.2 {}
T {CROSS-COUPLED CORE} -200 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M7 l=0.13u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l26 lab=outn}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l27 lab=outp}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l28 lab=vdd}
T {400u for Vsg 0.48 V at 1.3 mA, leaving the tail 0.18 V} -80 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=M8 l=0.13u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l30 lab=outp}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l31 lab=outn}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l32 lab=vdd}
T {matches M7} -80 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 150 0 0 {name=M9 l=0.13u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 120 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} -220 150 0 0 {name=l34 lab=outn}
C {devices/lab_pin.sym} -180 180 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} -180 150 0 1 {name=l36 lab=vss}
T {gm 15 mS, small-signal loop gain 2.3 at ss} -80 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 350 0 0 {name=M10 l=0.13u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 320 0 1 {name=l37 lab=outn}
C {devices/lab_pin.sym} -220 350 0 0 {name=l38 lab=outp}
C {devices/lab_pin.sym} -180 380 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} -180 350 0 1 {name=l40 lab=vss}
T {matches M9} -80 340 0 0 0.2 0.2 {}
T {FIXED TANK CAPACITANCE} 400 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 450 -300 0 0 {name=C1 model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -330 0 1 {name=l41 lab=outp}
C {devices/lab_pin.sym} 450 -270 0 1 {name=l42 lab=outn}
T {350 fF places band 0 near 3.39 GHz and band 31 near 4.05 GHz} 580 -310 0 0 0.2 0.2 {}
T {VARACTOR} 1000 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=C2 model=cap_cmim w=26.6u l=26.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=l43 lab=outp}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l44 lab=gp}
T {1.06 pF, 35 fF a finger as before, over five times the half's maximum} 1130 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=C3 model=cap_cmim w=26.6u l=26.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -130 0 1 {name=l45 lab=outn}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l46 lab=gn}
T {matches C2} 1130 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 150 0 0 {name=M11 l=0.2u w=2u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l47 lab=vtune}
C {devices/lab_pin.sym} 980 150 0 0 {name=l48 lab=gp}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l49 lab=vtune}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l50 lab=vss}
T {upper half, 60u with its gate at vdd: its C-V step lies 0.15 V above the former single varactor's. L 0.2u for Q above 30, m not ng for low gate resistance} 1120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 350 0 0 {name=M12 l=0.2u w=2u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l51 lab=vtune}
C {devices/lab_pin.sym} 980 350 0 0 {name=l52 lab=gn}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l53 lab=vtune}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l54 lab=vss}
T {matches M11} 1120 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 550 0 0 {name=R1 w=0.5e-6 l=80e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1000 520 0 1 {name=l55 lab=gp}
C {devices/lab_pin.sym} 1000 580 0 1 {name=l56 lab=vdd}
T {42 kOhm gate bias to vdd, far above the varactor reactance} 1130 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 750 0 0 {name=R2 w=0.5e-6 l=80e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1000 720 0 1 {name=l57 lab=gn}
C {devices/lab_pin.sym} 1000 780 0 1 {name=l58 lab=vdd}
T {matches R1} 1130 740 0 0 0.2 0.2 {}
T {LOWER HALF} 1500 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=C17 model=cap_cmim w=21.8u l=21.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l209 lab=outp}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l210 lab=gpl}
T {0.71 pF, 35 fF a finger like C2} 1630 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=C18 model=cap_cmim w=21.8u l=21.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l211 lab=outn}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l212 lab=gnl}
T {matches C17} 1630 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 150 0 0 {name=M38 l=0.2u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l213 lab=vtune}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l214 lab=gpl}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l215 lab=vtune}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l216 lab=vss}
T {lower half, 40u with its gate at vbl, 0.6 vdd: its step lies below the upper half's, so the two widen the curve. Kvco at vtune 0.35 and 0.85 V stays near 0.7 of mid-window at tt, ss and ff. 100 fingers in all for about 100 MHz/V mid-window, so a 0.25 step fits the upper half of the window} 1620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1500 350 0 0 {name=M39 l=0.2u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l217 lab=vtune}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l218 lab=gnl}
C {devices/lab_pin.sym} 1520 380 0 1 {name=l219 lab=vtune}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l220 lab=vss}
T {matches M38} 1620 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 550 0 0 {name=R17 w=0.5e-6 l=80e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1500 520 0 1 {name=l221 lab=gpl}
C {devices/lab_pin.sym} 1500 580 0 1 {name=l222 lab=vbl}
T {42 kOhm like R1} 1630 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 750 0 0 {name=R18 w=0.5e-6 l=80e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l223 lab=gnl}
C {devices/lab_pin.sym} 1500 780 0 1 {name=l224 lab=vbl}
T {matches R17} 1630 740 0 0 0.2 0.2 {}
T {GATE AND SWITCH BIAS} 2000 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=R3 w=0.5e-6 l=72e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2000 -330 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2000 -270 0 1 {name=l60 lab=vbank}
T {vbank at 0.625 vdd biases the off switches} 2130 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -100 0 0 {name=R4 w=0.5e-6 l=5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2000 -130 0 1 {name=l61 lab=vbank}
C {devices/lab_pin.sym} 2000 -70 0 1 {name=l62 lab=vbl}
T {vbl at 0.6 vdd, the lower half's gate bias} 2130 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 100 0 0 {name=R5 w=0.5e-6 l=115e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2000 70 0 1 {name=l63 lab=vbl}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l64 lab=vss}
T {100 kOhm string, 12 uA} 2130 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 350 0 0 {name=C4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 320 0 1 {name=l65 lab=vbl}
C {devices/lab_pin.sym} 2000 380 0 1 {name=l66 lab=vss}
T {600 fF, 7 ns with the string} 2130 340 0 0 0.2 0.2 {}
T {BAND BANK, ONE COLUMN A BIT} 2800 -480 0 0 0.4 0.4 {}
T {bit 0, weight 1} 2800 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -300 0 0 {name=C5 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -330 0 1 {name=l67 lab=outp}
C {devices/lab_pin.sym} 2800 -270 0 1 {name=l68 lab=xp0}
T {41 fF a unit, 17 fF differential band step} 2930 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -300 0 0 {name=C6 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -330 0 1 {name=l69 lab=outn}
C {devices/lab_pin.sym} 3200 -270 0 1 {name=l70 lab=xn0}
T {matches the plus side} 3330 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -100 0 0 {name=M13 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -130 0 1 {name=l71 lab=xp0}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l72 lab=swon0}
C {devices/lab_pin.sym} 2920 -70 0 1 {name=l73 lab=xn0}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l74 lab=vss}
T {67 Ohm a unit, Q 34 at 3.4 GHz when on} 3020 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 150 0 0 {name=R6 w=0.5e-6 l=80e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2800 120 0 1 {name=l75 lab=xp0}
C {devices/lab_pin.sym} 2800 180 0 1 {name=l76 lab=xbias0}
T {42 kOhm: 0 V when on, vbank when off} 2930 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 150 0 0 {name=R7 w=0.5e-6 l=80e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 3200 120 0 1 {name=l77 lab=xn0}
C {devices/lab_pin.sym} 3200 180 0 1 {name=l78 lab=xbias0}
T {matches} 3330 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 350 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 320 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2780 350 0 0 {name=l80 lab=band0}
C {devices/lab_pin.sym} 2820 380 0 1 {name=l81 lab=swon0}
C {devices/lab_pin.sym} 2820 350 0 1 {name=l82 lab=vdd}
T {static, minimum size. Code 1 turns the switch off} 2920 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l83 lab=swon0}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l84 lab=band0}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l86 lab=vss}
T {static, minimum size} 2920 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 350 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 320 0 1 {name=l87 lab=vbank}
C {devices/lab_pin.sym} 3180 350 0 0 {name=l88 lab=swon0}
C {devices/lab_pin.sym} 3220 380 0 1 {name=l89 lab=xbias0}
C {devices/lab_pin.sym} 3220 350 0 1 {name=l90 lab=vdd}
T {from vbank so that off drains peak below 1.2 V} 3320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 500 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 470 0 1 {name=l91 lab=xbias0}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l92 lab=swon0}
C {devices/lab_pin.sym} 3220 530 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 3220 500 0 1 {name=l94 lab=vss}
T {static, minimum size} 3320 490 0 0 0.2 0.2 {}
T {bit 1, weight 2} 3700 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3700 -300 0 0 {name=C7 model=cap_cmim w=5.2u l=5.2u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 3700 -330 0 1 {name=l95 lab=outp}
C {devices/lab_pin.sym} 3700 -270 0 1 {name=l96 lab=xp1}
T {2 units} 3830 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4100 -300 0 0 {name=C8 model=cap_cmim w=5.2u l=5.2u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 4100 -330 0 1 {name=l97 lab=outn}
C {devices/lab_pin.sym} 4100 -270 0 1 {name=l98 lab=xn1}
T {matches the plus side} 4230 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -100 0 0 {name=M18 l=0.13u w=10u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3820 -130 0 1 {name=l99 lab=xp1}
C {devices/lab_pin.sym} 3780 -100 0 0 {name=l100 lab=swon1}
C {devices/lab_pin.sym} 3820 -70 0 1 {name=l101 lab=xn1}
C {devices/lab_pin.sym} 3820 -100 0 1 {name=l102 lab=vss}
T {2 units} 3920 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 150 0 0 {name=R8 w=0.5e-6 l=80e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 3700 120 0 1 {name=l103 lab=xp1}
C {devices/lab_pin.sym} 3700 180 0 1 {name=l104 lab=xbias1}
T {as bit 0} 3830 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4100 150 0 0 {name=R9 w=0.5e-6 l=80e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 4100 120 0 1 {name=l105 lab=xn1}
C {devices/lab_pin.sym} 4100 180 0 1 {name=l106 lab=xbias1}
T {matches} 4230 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 350 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 320 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 3680 350 0 0 {name=l108 lab=band1}
C {devices/lab_pin.sym} 3720 380 0 1 {name=l109 lab=swon1}
C {devices/lab_pin.sym} 3720 350 0 1 {name=l110 lab=vdd}
T {as bit 0} 3820 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 500 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 470 0 1 {name=l111 lab=swon1}
C {devices/lab_pin.sym} 3680 500 0 0 {name=l112 lab=band1}
C {devices/lab_pin.sym} 3720 530 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 3720 500 0 1 {name=l114 lab=vss}
T {as bit 0} 3820 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 350 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4120 320 0 1 {name=l115 lab=vbank}
C {devices/lab_pin.sym} 4080 350 0 0 {name=l116 lab=swon1}
C {devices/lab_pin.sym} 4120 380 0 1 {name=l117 lab=xbias1}
C {devices/lab_pin.sym} 4120 350 0 1 {name=l118 lab=vdd}
T {as bit 0} 4220 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 500 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4120 470 0 1 {name=l119 lab=xbias1}
C {devices/lab_pin.sym} 4080 500 0 0 {name=l120 lab=swon1}
C {devices/lab_pin.sym} 4120 530 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 4120 500 0 1 {name=l122 lab=vss}
T {as bit 0} 4220 490 0 0 0.2 0.2 {}
T {bit 2, weight 4} 4600 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 4600 -300 0 0 {name=C9 model=cap_cmim w=5.2u l=5.2u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 4600 -330 0 1 {name=l123 lab=outp}
C {devices/lab_pin.sym} 4600 -270 0 1 {name=l124 lab=xp2}
T {4 units} 4730 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5000 -300 0 0 {name=C10 model=cap_cmim w=5.2u l=5.2u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 5000 -330 0 1 {name=l125 lab=outn}
C {devices/lab_pin.sym} 5000 -270 0 1 {name=l126 lab=xn2}
T {matches the plus side} 5130 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -100 0 0 {name=M23 l=0.13u w=10u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4720 -130 0 1 {name=l127 lab=xp2}
C {devices/lab_pin.sym} 4680 -100 0 0 {name=l128 lab=swon2}
C {devices/lab_pin.sym} 4720 -70 0 1 {name=l129 lab=xn2}
C {devices/lab_pin.sym} 4720 -100 0 1 {name=l130 lab=vss}
T {4 units} 4820 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4600 150 0 0 {name=R10 w=0.5e-6 l=80e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 4600 120 0 1 {name=l131 lab=xp2}
C {devices/lab_pin.sym} 4600 180 0 1 {name=l132 lab=xbias2}
T {as bit 0} 4730 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5000 150 0 0 {name=R11 w=0.5e-6 l=80e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 5000 120 0 1 {name=l133 lab=xn2}
C {devices/lab_pin.sym} 5000 180 0 1 {name=l134 lab=xbias2}
T {matches} 5130 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 350 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 320 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 4580 350 0 0 {name=l136 lab=band2}
C {devices/lab_pin.sym} 4620 380 0 1 {name=l137 lab=swon2}
C {devices/lab_pin.sym} 4620 350 0 1 {name=l138 lab=vdd}
T {as bit 0} 4720 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 500 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4620 470 0 1 {name=l139 lab=swon2}
C {devices/lab_pin.sym} 4580 500 0 0 {name=l140 lab=band2}
C {devices/lab_pin.sym} 4620 530 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 4620 500 0 1 {name=l142 lab=vss}
T {as bit 0} 4720 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 350 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5020 320 0 1 {name=l143 lab=vbank}
C {devices/lab_pin.sym} 4980 350 0 0 {name=l144 lab=swon2}
C {devices/lab_pin.sym} 5020 380 0 1 {name=l145 lab=xbias2}
C {devices/lab_pin.sym} 5020 350 0 1 {name=l146 lab=vdd}
T {as bit 0} 5120 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 500 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5020 470 0 1 {name=l147 lab=xbias2}
C {devices/lab_pin.sym} 4980 500 0 0 {name=l148 lab=swon2}
C {devices/lab_pin.sym} 5020 530 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 5020 500 0 1 {name=l150 lab=vss}
T {as bit 0} 5120 490 0 0 0.2 0.2 {}
T {bit 3, weight 8} 5500 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 5500 -300 0 0 {name=C11 model=cap_cmim w=5.2u l=5.2u m=8 spiceprefix=X}
C {devices/lab_pin.sym} 5500 -330 0 1 {name=l151 lab=outp}
C {devices/lab_pin.sym} 5500 -270 0 1 {name=l152 lab=xp3}
T {8 units} 5630 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5900 -300 0 0 {name=C12 model=cap_cmim w=5.2u l=5.2u m=8 spiceprefix=X}
C {devices/lab_pin.sym} 5900 -330 0 1 {name=l153 lab=outn}
C {devices/lab_pin.sym} 5900 -270 0 1 {name=l154 lab=xn3}
T {matches the plus side} 6030 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -100 0 0 {name=M28 l=0.13u w=10u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 -130 0 1 {name=l155 lab=xp3}
C {devices/lab_pin.sym} 5580 -100 0 0 {name=l156 lab=swon3}
C {devices/lab_pin.sym} 5620 -70 0 1 {name=l157 lab=xn3}
C {devices/lab_pin.sym} 5620 -100 0 1 {name=l158 lab=vss}
T {8 units} 5720 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5500 150 0 0 {name=R12 w=0.5e-6 l=80e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 5500 120 0 1 {name=l159 lab=xp3}
C {devices/lab_pin.sym} 5500 180 0 1 {name=l160 lab=xbias3}
T {as bit 0} 5630 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5900 150 0 0 {name=R13 w=0.5e-6 l=80e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 5900 120 0 1 {name=l161 lab=xn3}
C {devices/lab_pin.sym} 5900 180 0 1 {name=l162 lab=xbias3}
T {matches} 6030 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 350 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5520 320 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 5480 350 0 0 {name=l164 lab=band3}
C {devices/lab_pin.sym} 5520 380 0 1 {name=l165 lab=swon3}
C {devices/lab_pin.sym} 5520 350 0 1 {name=l166 lab=vdd}
T {as bit 0} 5620 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 500 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5520 470 0 1 {name=l167 lab=swon3}
C {devices/lab_pin.sym} 5480 500 0 0 {name=l168 lab=band3}
C {devices/lab_pin.sym} 5520 530 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 5520 500 0 1 {name=l170 lab=vss}
T {as bit 0} 5620 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 350 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5920 320 0 1 {name=l171 lab=vbank}
C {devices/lab_pin.sym} 5880 350 0 0 {name=l172 lab=swon3}
C {devices/lab_pin.sym} 5920 380 0 1 {name=l173 lab=xbias3}
C {devices/lab_pin.sym} 5920 350 0 1 {name=l174 lab=vdd}
T {as bit 0} 6020 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 500 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5920 470 0 1 {name=l175 lab=xbias3}
C {devices/lab_pin.sym} 5880 500 0 0 {name=l176 lab=swon3}
C {devices/lab_pin.sym} 5920 530 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 5920 500 0 1 {name=l178 lab=vss}
T {as bit 0} 6020 490 0 0 0.2 0.2 {}
T {bit 4, weight 16} 6400 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 6400 -300 0 0 {name=C13 model=cap_cmim w=5.2u l=5.2u m=16 spiceprefix=X}
C {devices/lab_pin.sym} 6400 -330 0 1 {name=l179 lab=outp}
C {devices/lab_pin.sym} 6400 -270 0 1 {name=l180 lab=xp4}
T {16 units} 6530 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6800 -300 0 0 {name=C14 model=cap_cmim w=5.2u l=5.2u m=16 spiceprefix=X}
C {devices/lab_pin.sym} 6800 -330 0 1 {name=l181 lab=outn}
C {devices/lab_pin.sym} 6800 -270 0 1 {name=l182 lab=xn4}
T {matches the plus side} 6930 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 -100 0 0 {name=M33 l=0.13u w=10u ng=4 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6520 -130 0 1 {name=l183 lab=xp4}
C {devices/lab_pin.sym} 6480 -100 0 0 {name=l184 lab=swon4}
C {devices/lab_pin.sym} 6520 -70 0 1 {name=l185 lab=xn4}
C {devices/lab_pin.sym} 6520 -100 0 1 {name=l186 lab=vss}
T {16 units} 6620 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6400 150 0 0 {name=R14 w=0.5e-6 l=80e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 6400 120 0 1 {name=l187 lab=xp4}
C {devices/lab_pin.sym} 6400 180 0 1 {name=l188 lab=xbias4}
T {as bit 0} 6530 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6800 150 0 0 {name=R15 w=0.5e-6 l=80e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 6800 120 0 1 {name=l189 lab=xn4}
C {devices/lab_pin.sym} 6800 180 0 1 {name=l190 lab=xbias4}
T {matches} 6930 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 350 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6420 320 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 6380 350 0 0 {name=l192 lab=band4}
C {devices/lab_pin.sym} 6420 380 0 1 {name=l193 lab=swon4}
C {devices/lab_pin.sym} 6420 350 0 1 {name=l194 lab=vdd}
T {as bit 0} 6520 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 500 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6420 470 0 1 {name=l195 lab=swon4}
C {devices/lab_pin.sym} 6380 500 0 0 {name=l196 lab=band4}
C {devices/lab_pin.sym} 6420 530 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} 6420 500 0 1 {name=l198 lab=vss}
T {as bit 0} 6520 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 350 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6820 320 0 1 {name=l199 lab=vbank}
C {devices/lab_pin.sym} 6780 350 0 0 {name=l200 lab=swon4}
C {devices/lab_pin.sym} 6820 380 0 1 {name=l201 lab=xbias4}
C {devices/lab_pin.sym} 6820 350 0 1 {name=l202 lab=vdd}
T {as bit 0} 6920 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 500 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6820 470 0 1 {name=l203 lab=xbias4}
C {devices/lab_pin.sym} 6780 500 0 0 {name=l204 lab=swon4}
C {devices/lab_pin.sym} 6820 530 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 6820 500 0 1 {name=l206 lab=vss}
T {as bit 0} 6920 490 0 0 0.2 0.2 {}
