v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1000 0 0 0 {name=p1 lab=clkp}
C {devices/ipin.sym} -1000 40 0 0 {name=p2 lab=clkn}
C {devices/ipin.sym} -1000 80 0 0 {name=p3 lab=mc}
C {devices/opin.sym} -1000 120 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -1000 160 0 0 {name=p5 lab=outn}
C {devices/ipin.sym} -1000 200 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -1000 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -1000 280 0 0 {name=p8 lab=vss}
T {BIAS AND CLOCK COUPLING} -1060 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 560 0 0 {name=MB1 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 530 0 1 {name=lb1 lab=ib}
C {devices/lab_pin.sym} -1020 560 0 0 {name=lb2 lab=ib}
C {devices/lab_pin.sym} -980 590 0 1 {name=lb3 lab=nb1}
C {devices/lab_pin.sym} -980 560 0 1 {name=lb4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 560 0 0 {name=MB2 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1280 530 0 1 {name=lb5 lab=nb1}
C {devices/lab_pin.sym} -1320 560 0 0 {name=lb6 lab=ib}
C {devices/lab_pin.sym} -1280 590 0 1 {name=lb7 lab=nb2}
C {devices/lab_pin.sym} -1280 560 0 1 {name=lb8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 560 0 0 {name=MB3 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1580 530 0 1 {name=lb9 lab=nb2}
C {devices/lab_pin.sym} -1620 560 0 0 {name=lb10 lab=ib}
C {devices/lab_pin.sym} -1580 590 0 1 {name=lb11 lab=nb3}
C {devices/lab_pin.sym} -1580 560 0 1 {name=lb12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1900 560 0 0 {name=MB4 l=0.13u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1880 530 0 1 {name=lb13 lab=nb3}
C {devices/lab_pin.sym} -1920 560 0 0 {name=lb14 lab=ib}
C {devices/lab_pin.sym} -1880 590 0 1 {name=lb15 lab=vss}
C {devices/lab_pin.sym} -1880 560 0 1 {name=lb16 lab=vss}
T {reference diode, four in series of 5 unit fingers: 2.5u by 0.52u of gate, threshold mismatch 4.5x below one finger} -1940 615 0 0 0.2 0.2 {}
T {unit fingers keep the tails' current over corners, and the fifth finger offsets the upper three's body effect (10 uA to 24 fingers)} -1940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 560 0 0 {name=CB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 530 0 1 {name=l5 lab=ib}
C {devices/lab_pin.sym} -700 590 0 1 {name=l6 lab=vss}
T {150 fF, holds the tail bias against clock kick} -740 485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1000 800 0 0 {name=CCP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 770 0 1 {name=l7 lab=clkp}
C {devices/lab_pin.sym} -1000 830 0 1 {name=l8 lab=ckp}
T {490 fF AC coupling, 70 % of the clock reaches the tails} -1040 725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 800 0 0 {name=CCN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 770 0 1 {name=l9 lab=clkn}
C {devices/lab_pin.sym} -700 830 0 1 {name=l10 lab=ckn}
T {490 fF AC coupling, 70 % of the clock reaches the tails} -740 725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1000 1000 0 0 {name=RBP w=0.5e-6 l=20e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} -1000 970 0 1 {name=l11 lab=ckp}
C {devices/lab_pin.sym} -1000 1030 0 1 {name=l12 lab=ib}
T {10.5 kohm to the tail bias, high-pass corner about 25 MHz} -1040 925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 1000 0 0 {name=RBN w=0.5e-6 l=20e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} -700 970 0 1 {name=l13 lab=ckn}
C {devices/lab_pin.sym} -700 1030 0 1 {name=l14 lab=ib}
T {10.5 kohm to the tail bias, high-pass corner about 25 MHz} -740 925 0 0 0.2 0.2 {}
T {MERGED-GATE REFERENCE} -1060 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -1000 1560 0 0 {name=RR w=0.5e-6 l=15e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} -1000 1530 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -1000 1590 0 1 {name=l20 lab=vref}
T {7.9 kohm, vref 0.19 V below vdd, above mid-swing for tail headroom} -1040 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 1760 0 0 {name=MR l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 1730 0 1 {name=l21 lab=vref}
C {devices/lab_pin.sym} -1020 1760 0 0 {name=l22 lab=ib}
C {devices/lab_pin.sym} -980 1790 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -980 1760 0 1 {name=l24 lab=vss}
T {2 unit fingers, 20 uA} -1040 1815 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 1760 0 0 {name=CR model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 1730 0 1 {name=l25 lab=vref}
C {devices/lab_pin.sym} -700 1790 0 1 {name=l26 lab=vss}
T {150 fF, holds vref against kickback} -740 1685 0 0 0.2 0.2 {}
T {MC INVERTER} -1060 2020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 2160 0 0 {name=MIP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 2190 0 1 {name=l27 lab=mcb}
C {devices/lab_pin.sym} -1020 2160 0 0 {name=l28 lab=mc}
C {devices/lab_pin.sym} -980 2130 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -980 2160 0 1 {name=l30 lab=vdd}
T {2x the nmos for a balanced edge} -1040 2215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 2360 0 0 {name=MIN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 2330 0 1 {name=l31 lab=mcb}
C {devices/lab_pin.sym} -1020 2360 0 0 {name=l32 lab=mc}
C {devices/lab_pin.sym} -980 2390 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} -980 2360 0 1 {name=l34 lab=vss}
T {2u: one 5u gate in FF3 and 30 fF of track; a steep mcb narrows FF3's metastable aperture} -1040 2415 0 0 0.2 0.2 {}
T {FF1 MASTER, D1 = NOR(Q2, Q3)} -60 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1MP w=1e-6 l=3.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l36 lab=m1p}
T {980 ohm, 0.6 V swing} -40 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 0 0 0 {name=R1MN w=1e-6 l=3.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 340 30 0 1 {name=l38 lab=m1n}
T {980 ohm, 0.6 V swing} 300 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1MA l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l39 lab=m1p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l40 lab=q2p}
C {devices/lab_pin.sym} 20 230 0 1 {name=l41 lab=trk1m}
C {devices/lab_pin.sym} 20 200 0 1 {name=l42 lab=vss}
T {Q2 input of the NOR, 5u} -40 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=M1MB l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 170 0 1 {name=l43 lab=m1p}
C {devices/lab_pin.sym} 320 200 0 0 {name=l44 lab=q3p}
C {devices/lab_pin.sym} 360 230 0 1 {name=l45 lab=trk1m}
C {devices/lab_pin.sym} 360 200 0 1 {name=l46 lab=vss}
T {Q3 input of the NOR, 5u} 300 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=M1MR l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 1 {name=l47 lab=m1n}
C {devices/lab_pin.sym} 660 200 0 0 {name=l48 lab=vref}
C {devices/lab_pin.sym} 700 230 0 1 {name=l49 lab=trk1m}
C {devices/lab_pin.sym} 700 200 0 1 {name=l50 lab=vss}
T {same width as each gate input} 640 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 200 0 0 {name=M1MHP l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l51 lab=m1n}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l52 lab=m1p}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l53 lab=hld1m}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l54 lab=vss}
T {10u hold pair, 2x track, wins at the clock crossing} 980 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 200 0 0 {name=M1MHN l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 170 0 1 {name=l55 lab=m1p}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l56 lab=m1n}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l57 lab=hld1m}
C {devices/lab_pin.sym} 1380 200 0 1 {name=l58 lab=vss}
T {10u hold pair, 2x track, wins at the clock crossing} 1320 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 170 400 0 0 {name=M1MCT l=0.13u w=12u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 190 370 0 1 {name=l59 lab=trk1m}
C {devices/lab_pin.sym} 150 400 0 0 {name=l60 lab=ckn}
C {devices/lab_pin.sym} 190 430 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 190 400 0 1 {name=l62 lab=vss}
T {24 unit fingers, 240 uA at rest, no tail source} 130 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 400 0 0 {name=M1MCH l=0.13u w=12u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1210 370 0 1 {name=l63 lab=hld1m}
C {devices/lab_pin.sym} 1170 400 0 0 {name=l64 lab=ckp}
C {devices/lab_pin.sym} 1210 430 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1210 400 0 1 {name=l66 lab=vss}
T {24 unit fingers, 240 uA at rest, no tail source} 1150 455 0 0 0.2 0.2 {}
T {FF1 SLAVE, DRIVES OUTP AND OUTN} 1740 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R1SP w=1e-6 l=3.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l68 lab=outp}
T {980 ohm, 0.6 V swing} 1760 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2140 0 0 0 {name=R1SN w=1e-6 l=3.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2140 -30 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2140 30 0 1 {name=l70 lab=outn}
T {980 ohm, 0.6 V swing} 2100 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M1SDP l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l71 lab=outn}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l72 lab=m1p}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l73 lab=trk1s}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l74 lab=vss}
T {5u track pair, half the hold width} 1760 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 200 0 0 {name=M1SDN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 170 0 1 {name=l75 lab=outp}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l76 lab=m1n}
C {devices/lab_pin.sym} 2160 230 0 1 {name=l77 lab=trk1s}
C {devices/lab_pin.sym} 2160 200 0 1 {name=l78 lab=vss}
T {5u track pair, half the hold width} 2100 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 200 0 0 {name=M1SHP l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 170 0 1 {name=l79 lab=outn}
C {devices/lab_pin.sym} 2460 200 0 0 {name=l80 lab=outp}
C {devices/lab_pin.sym} 2500 230 0 1 {name=l81 lab=hld1s}
C {devices/lab_pin.sym} 2500 200 0 1 {name=l82 lab=vss}
T {10u hold pair, 2x track, wins at the clock crossing} 2440 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 200 0 0 {name=M1SHN l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2840 170 0 1 {name=l83 lab=outp}
C {devices/lab_pin.sym} 2800 200 0 0 {name=l84 lab=outn}
C {devices/lab_pin.sym} 2840 230 0 1 {name=l85 lab=hld1s}
C {devices/lab_pin.sym} 2840 200 0 1 {name=l86 lab=vss}
T {10u hold pair, 2x track, wins at the clock crossing} 2780 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1970 400 0 0 {name=M1SCT l=0.13u w=12u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1990 370 0 1 {name=l87 lab=trk1s}
C {devices/lab_pin.sym} 1950 400 0 0 {name=l88 lab=ckp}
C {devices/lab_pin.sym} 1990 430 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1990 400 0 1 {name=l90 lab=vss}
T {24 unit fingers, 240 uA at rest, no tail source} 1930 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 400 0 0 {name=M1SCH l=0.13u w=12u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 370 0 1 {name=l91 lab=hld1s}
C {devices/lab_pin.sym} 2630 400 0 0 {name=l92 lab=ckn}
C {devices/lab_pin.sym} 2670 430 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2670 400 0 1 {name=l94 lab=vss}
T {24 unit fingers, 240 uA at rest, no tail source} 2610 455 0 0 0.2 0.2 {}
T {FF2 MASTER, D2 = Q1} -60 680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R2MP w=1e-6 l=3.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 770 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 0 830 0 1 {name=l96 lab=m2p}
T {980 ohm, 0.6 V swing} -40 725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 800 0 0 {name=R2MN w=1e-6 l=3.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 340 770 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 340 830 0 1 {name=l98 lab=m2n}
T {980 ohm, 0.6 V swing} 300 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M2MDP l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l99 lab=m2n}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l100 lab=outp}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l101 lab=trk2m}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l102 lab=vss}
T {5u track pair, half the hold width} -40 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1000 0 0 {name=M2MDN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 970 0 1 {name=l103 lab=m2p}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l104 lab=outn}
C {devices/lab_pin.sym} 360 1030 0 1 {name=l105 lab=trk2m}
C {devices/lab_pin.sym} 360 1000 0 1 {name=l106 lab=vss}
T {5u track pair, half the hold width} 300 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1000 0 0 {name=M2MHP l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 970 0 1 {name=l107 lab=m2n}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l108 lab=m2p}
C {devices/lab_pin.sym} 700 1030 0 1 {name=l109 lab=hld2m}
C {devices/lab_pin.sym} 700 1000 0 1 {name=l110 lab=vss}
T {10u hold pair, 2x track, wins at the clock crossing} 640 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1000 0 0 {name=M2MHN l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 970 0 1 {name=l111 lab=m2p}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=l112 lab=m2n}
C {devices/lab_pin.sym} 1040 1030 0 1 {name=l113 lab=hld2m}
C {devices/lab_pin.sym} 1040 1000 0 1 {name=l114 lab=vss}
T {10u hold pair, 2x track, wins at the clock crossing} 980 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 170 1200 0 0 {name=M2MCT l=0.13u w=12u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 190 1170 0 1 {name=l115 lab=trk2m}
C {devices/lab_pin.sym} 150 1200 0 0 {name=l116 lab=ckn}
C {devices/lab_pin.sym} 190 1230 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 190 1200 0 1 {name=l118 lab=vss}
T {24 unit fingers, 240 uA at rest, no tail source} 130 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1200 0 0 {name=M2MCH l=0.13u w=12u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 1170 0 1 {name=l119 lab=hld2m}
C {devices/lab_pin.sym} 830 1200 0 0 {name=l120 lab=ckp}
C {devices/lab_pin.sym} 870 1230 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 870 1200 0 1 {name=l122 lab=vss}
T {24 unit fingers, 240 uA at rest, no tail source} 810 1255 0 0 0.2 0.2 {}
T {FF2 SLAVE} 1740 680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=R2SP w=1e-6 l=3.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l124 lab=q2p}
T {980 ohm, 0.6 V swing} 1760 725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2140 800 0 0 {name=R2SN w=1e-6 l=3.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2140 770 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2140 830 0 1 {name=l126 lab=q2n}
T {980 ohm, 0.6 V swing} 2100 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=M2SDP l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l127 lab=q2n}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l128 lab=m2p}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l129 lab=trk2s}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l130 lab=vss}
T {5u track pair, half the hold width} 1760 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1000 0 0 {name=M2SDN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 970 0 1 {name=l131 lab=q2p}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l132 lab=m2n}
C {devices/lab_pin.sym} 2160 1030 0 1 {name=l133 lab=trk2s}
C {devices/lab_pin.sym} 2160 1000 0 1 {name=l134 lab=vss}
T {5u track pair, half the hold width} 2100 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1000 0 0 {name=M2SHP l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 970 0 1 {name=l135 lab=q2n}
C {devices/lab_pin.sym} 2460 1000 0 0 {name=l136 lab=q2p}
C {devices/lab_pin.sym} 2500 1030 0 1 {name=l137 lab=hld2s}
C {devices/lab_pin.sym} 2500 1000 0 1 {name=l138 lab=vss}
T {10u hold pair, 2x track, wins at the clock crossing} 2440 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 1000 0 0 {name=M2SHN l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2840 970 0 1 {name=l139 lab=q2p}
C {devices/lab_pin.sym} 2800 1000 0 0 {name=l140 lab=q2n}
C {devices/lab_pin.sym} 2840 1030 0 1 {name=l141 lab=hld2s}
C {devices/lab_pin.sym} 2840 1000 0 1 {name=l142 lab=vss}
T {10u hold pair, 2x track, wins at the clock crossing} 2780 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1970 1200 0 0 {name=M2SCT l=0.13u w=12u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1990 1170 0 1 {name=l143 lab=trk2s}
C {devices/lab_pin.sym} 1950 1200 0 0 {name=l144 lab=ckp}
C {devices/lab_pin.sym} 1990 1230 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1990 1200 0 1 {name=l146 lab=vss}
T {24 unit fingers, 240 uA at rest, no tail source} 1930 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 1200 0 0 {name=M2SCH l=0.13u w=12u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 1170 0 1 {name=l147 lab=hld2s}
C {devices/lab_pin.sym} 2630 1200 0 0 {name=l148 lab=ckn}
C {devices/lab_pin.sym} 2670 1230 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 2670 1200 0 1 {name=l150 lab=vss}
T {24 unit fingers, 240 uA at rest, no tail source} 2610 1255 0 0 0.2 0.2 {}
T {FF3 MASTER, D3 = AND(Q2, MC)} -60 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R3MP w=1e-6 l=3.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l152 lab=m3p}
T {980 ohm, 0.6 V swing} -40 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 1600 0 0 {name=R3MN w=1e-6 l=3.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l154 lab=m3n}
T {980 ohm, 0.6 V swing} 300 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M3MA l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l155 lab=m3p}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l156 lab=q2n}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l157 lab=trk3m}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l158 lab=vss}
T {Q2 bar input of the NOR, 5u} -40 1855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1800 0 0 {name=M3MB l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 1770 0 1 {name=l159 lab=m3p}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l160 lab=mcb}
C {devices/lab_pin.sym} 360 1830 0 1 {name=l161 lab=trk3m}
C {devices/lab_pin.sym} 360 1800 0 1 {name=l162 lab=vss}
T {CMOS mcb, its rail beats vref, 5u} 300 1855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1800 0 0 {name=M3MR l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 1770 0 1 {name=l163 lab=m3n}
C {devices/lab_pin.sym} 660 1800 0 0 {name=l164 lab=vref}
C {devices/lab_pin.sym} 700 1830 0 1 {name=l165 lab=trk3m}
C {devices/lab_pin.sym} 700 1800 0 1 {name=l166 lab=vss}
T {same width as each gate input} 640 1855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1800 0 0 {name=M3MHP l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 1770 0 1 {name=l167 lab=m3n}
C {devices/lab_pin.sym} 1000 1800 0 0 {name=l168 lab=m3p}
C {devices/lab_pin.sym} 1040 1830 0 1 {name=l169 lab=hld3m}
C {devices/lab_pin.sym} 1040 1800 0 1 {name=l170 lab=vss}
T {10u hold pair, 2x track, wins at the clock crossing} 980 1855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1800 0 0 {name=M3MHN l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1770 0 1 {name=l171 lab=m3p}
C {devices/lab_pin.sym} 1340 1800 0 0 {name=l172 lab=m3n}
C {devices/lab_pin.sym} 1380 1830 0 1 {name=l173 lab=hld3m}
C {devices/lab_pin.sym} 1380 1800 0 1 {name=l174 lab=vss}
T {10u hold pair, 2x track, wins at the clock crossing} 1320 1855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 170 2000 0 0 {name=M3MCT l=0.13u w=12u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 190 1970 0 1 {name=l175 lab=trk3m}
C {devices/lab_pin.sym} 150 2000 0 0 {name=l176 lab=ckn}
C {devices/lab_pin.sym} 190 2030 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 190 2000 0 1 {name=l178 lab=vss}
T {24 unit fingers, 240 uA at rest, no tail source} 130 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 2000 0 0 {name=M3MCH l=0.13u w=12u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1210 1970 0 1 {name=l179 lab=hld3m}
C {devices/lab_pin.sym} 1170 2000 0 0 {name=l180 lab=ckp}
C {devices/lab_pin.sym} 1210 2030 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1210 2000 0 1 {name=l182 lab=vss}
T {24 unit fingers, 240 uA at rest, no tail source} 1150 2055 0 0 0.2 0.2 {}
T {FF3 SLAVE} 1740 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 1600 0 0 {name=R3SP w=1e-6 l=3.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 1800 1570 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1800 1630 0 1 {name=l184 lab=q3p}
T {980 ohm, 0.6 V swing} 1760 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2140 1600 0 0 {name=R3SN w=1e-6 l=3.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
C {devices/lab_pin.sym} 2140 1570 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2140 1630 0 1 {name=l186 lab=q3n}
T {980 ohm, 0.6 V swing} 2100 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=M3SDP l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l187 lab=q3n}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l188 lab=m3p}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l189 lab=trk3s}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l190 lab=vss}
T {5u track pair, half the hold width} 1760 1855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1800 0 0 {name=M3SDN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2160 1770 0 1 {name=l191 lab=q3p}
C {devices/lab_pin.sym} 2120 1800 0 0 {name=l192 lab=m3n}
C {devices/lab_pin.sym} 2160 1830 0 1 {name=l193 lab=trk3s}
C {devices/lab_pin.sym} 2160 1800 0 1 {name=l194 lab=vss}
T {5u track pair, half the hold width} 2100 1855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1800 0 0 {name=M3SHP l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 1770 0 1 {name=l195 lab=q3n}
C {devices/lab_pin.sym} 2460 1800 0 0 {name=l196 lab=q3p}
C {devices/lab_pin.sym} 2500 1830 0 1 {name=l197 lab=hld3s}
C {devices/lab_pin.sym} 2500 1800 0 1 {name=l198 lab=vss}
T {10u hold pair, 2x track, wins at the clock crossing} 2440 1855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 1800 0 0 {name=M3SHN l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2840 1770 0 1 {name=l199 lab=q3p}
C {devices/lab_pin.sym} 2800 1800 0 0 {name=l200 lab=q3n}
C {devices/lab_pin.sym} 2840 1830 0 1 {name=l201 lab=hld3s}
C {devices/lab_pin.sym} 2840 1800 0 1 {name=l202 lab=vss}
T {10u hold pair, 2x track, wins at the clock crossing} 2780 1855 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1970 2000 0 0 {name=M3SCT l=0.13u w=12u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1990 1970 0 1 {name=l203 lab=trk3s}
C {devices/lab_pin.sym} 1950 2000 0 0 {name=l204 lab=ckp}
C {devices/lab_pin.sym} 1990 2030 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 1990 2000 0 1 {name=l206 lab=vss}
T {24 unit fingers, 240 uA at rest, no tail source} 1930 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 2000 0 0 {name=M3SCH l=0.13u w=12u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 1970 0 1 {name=l207 lab=hld3s}
C {devices/lab_pin.sym} 2630 2000 0 0 {name=l208 lab=ckn}
C {devices/lab_pin.sym} 2670 2030 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 2670 2000 0 1 {name=l210 lab=vss}
T {24 unit fingers, 240 uA at rest, no tail source} 2610 2055 0 0 0.2 0.2 {}
