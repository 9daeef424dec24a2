v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1000 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1000 -260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -900 -300 0 0 {name=p3 lab=clk_p}
C {devices/opin.sym} -900 -260 0 0 {name=p4 lab=clk_n}
C {devices/ipin.sym} -1000 -220 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -1000 -160 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -1000 -120 0 0 {name=p7 lab=vss}
T {INPUT COUPLING AND GATE BIAS} -760 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -850 150 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {97 fF, 4x the gate, so the pair sees 4/5 of the tank swing} -930 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -850 120 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} -850 180 0 0 {name=l2 lab=gp}
C {sg13g2_pr/rppd.sym} -400 -150 0 0 {name=R1 w=0.5e-6 l=38.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {20k to vdd, with R3 sets the gate at 3/4 vdd} -480 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -400 -180 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -400 -120 0 0 {name=l4 lab=gp}
C {sg13g2_pr/rppd.sym} -400 150 0 0 {name=R3 w=0.5e-6 l=115e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {60k to vss, 15k Thevenin keeps the tank loss small} -480 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -400 120 0 0 {name=l5 lab=gp}
C {devices/lab_pin.sym} -400 180 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2500 150 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {matches C1} 2440 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2500 120 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 2500 180 0 0 {name=l8 lab=gn}
C {sg13g2_pr/rppd.sym} 2100 -150 0 0 {name=R2 w=0.5e-6 l=38.5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {matches R1} 2040 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 -180 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 2100 -120 0 0 {name=l10 lab=gn}
C {sg13g2_pr/rppd.sym} 2100 150 0 0 {name=R4 w=0.5e-6 l=115e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {matches R3} 2040 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 120 0 0 {name=l11 lab=gn}
C {devices/lab_pin.sym} 2100 180 0 0 {name=l12 lab=vss}
T {PREDRIVER} 60 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 120 -150 0 0 {name=R5 w=3e-6 l=5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {450 ohm, 0.68 V p-p at 1.5 mA, enough to switch the driver fully at ss} 40 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l14 lab=an}
C {sg13g2_pr/rppd.sym} 620 -150 0 0 {name=R6 w=3e-6 l=5e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {matches R5} 560 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l16 lab=ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=M1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 12u for a light tank load, L min for speed} 40 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 120 0 0 {name=l17 lab=an}
C {devices/lab_pin.sym} 80 150 0 0 {name=l18 lab=gp}
C {devices/lab_pin.sym} 120 180 0 0 {name=l19 lab=tail1}
C {devices/lab_pin.sym} 120 150 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1} 560 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 120 0 0 {name=l21 lab=ap}
C {devices/lab_pin.sym} 580 150 0 0 {name=l22 lab=gn}
C {devices/lab_pin.sym} 620 180 0 0 {name=l23 lab=tail1}
C {devices/lab_pin.sym} 620 150 0 0 {name=l24 lab=vss}
T {DRIVER} 1060 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1120 -150 0 0 {name=R7 w=16e-6 l=6.16e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {105 ohm, 16u wide for 0.5 mA/um peak at 7.6 mA} 1040 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l34 lab=clk_n}
C {sg13g2_pr/rppd.sym} 1620 -150 0 0 {name=R8 w=16e-6 l=6.16e-6 model=rppd spiceprefix=X b=0 m=1 body=vss}
T {matches R7} 1560 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l36 lab=clk_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=M5 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 32u switches the tail on the predriver swing, L min for speed} 1040 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l37 lab=clk_n}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l38 lab=ap}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l39 lab=tail2}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=M6 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M5} 1560 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l41 lab=clk_p}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l42 lab=an}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l43 lab=tail2}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l44 lab=vss}
T {TAIL MIRRORS} 60 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 450 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit diode for the 10 uA reference, 0.25 um2 for 6 % current match} 40 500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 420 0 0 {name=l25 lab=ib}
C {devices/lab_pin.sym} 80 450 0 0 {name=l26 lab=ib}
C {devices/lab_pin.sym} 120 480 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 120 450 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=M3 l=0.5u w=0.5u ng=1 m=150 model=sg13_lv_nmos spiceprefix=X}
T {150 units for 1.5 mA} 560 500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 420 0 0 {name=l29 lab=tail1}
C {devices/lab_pin.sym} 580 450 0 0 {name=l30 lab=ib}
C {devices/lab_pin.sym} 620 480 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 450 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=760 model=sg13_lv_nmos spiceprefix=X}
T {760 units for 7.6 mA. At 125 C with res_bcs the tail leaves saturation, and only this width holds 0.4 V there; small units keep the tail node light} 1040 500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l45 lab=tail2}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l46 lab=ib}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l48 lab=vss}
