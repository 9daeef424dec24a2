v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TRI-STATE PHASE-FREQUENCY DETECTOR} -500 -1000 0 0 0.4 0.4 {}
C {devices/ipin.sym} -500 -930 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -500 -900 0 0 {name=p2 lab=div}
C {devices/opin.sym} -350 -870 0 0 {name=p3 lab=up}
C {devices/opin.sym} -350 -840 0 0 {name=p4 lab=upb}
C {devices/opin.sym} -350 -810 0 0 {name=p5 lab=dn}
C {devices/opin.sym} -350 -780 0 0 {name=p6 lab=dnb}
C {devices/opin.sym} -350 -750 0 0 {name=p7 lab=ref_late}
C {devices/opin.sym} -350 -720 0 0 {name=p8 lab=div_late}
C {devices/iopin.sym} -500 -690 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -500 -660 0 0 {name=p10 lab=vss}
T {STATE FLIP-FLOPS AND RESET} -120 -640 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -540 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -90 -560 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -90 -540 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -90 -520 0 0 {name=l3 lab=rstb}
C {devices/lab_pin.sym} 90 -560 0 1 {name=l4 lab=qu}
C {devices/lab_pin.sym} 90 -540 0 1 {name=l5 lab=qnu}
T {kit flip-flop with D tied high, set by ref} -70 -495 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} -30 -340 0 0 {name=xrst VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -90 -360 0 0 {name=l6 lab=qnu}
C {devices/lab_pin.sym} -90 -320 0 0 {name=l7 lab=qnd}
C {devices/lab_pin.sym} 30 -340 0 1 {name=l8 lab=rst_early}
T {OR of the Q_N outputs keeps the reset gate's Miller load off Q and the drivers} -100 -295 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 360 -340 0 0 {name=xrst_dly VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 320 -340 0 0 {name=l9 lab=rst_early}
C {devices/lab_pin.sym} 400 -340 0 1 {name=l10 lab=rstb}
T {50 ps so the reset misses the rising Q of the late flip-flop, 0.35 ns overlap} 290 -415 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -140 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -90 -160 0 0 {name=l11 lab=div}
C {devices/lab_pin.sym} -90 -140 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -90 -120 0 0 {name=l13 lab=rstb}
C {devices/lab_pin.sym} 90 -160 0 1 {name=l14 lab=qd}
C {devices/lab_pin.sym} 90 -140 0 1 {name=l15 lab=qnd}
T {identical flip-flop, set by div} -70 -95 0 0 0.2 0.2 {}
T {UP AND UPB DRIVERS} 700 -890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -760 0 0 {name=M1 l=0.13u w=1.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -790 1 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 740 -760 0 0 {name=l17 lab=qu}
C {devices/lab_pin.sym} 780 -730 3 0 {name=l18 lab=upi}
C {devices/lab_pin.sym} 780 -760 0 1 {name=l19 lab=vdd}
T {strong pmos trims the falling-edge skew to 5 ps} 890 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -540 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -570 1 0 {name=l20 lab=upi}
C {devices/lab_pin.sym} 740 -540 0 0 {name=l21 lab=qu}
C {devices/lab_pin.sym} 780 -510 3 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 780 -540 0 1 {name=l23 lab=vss}
T {light first stage, pair of the pass gate} 890 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -260 0 0 {name=M5 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -290 1 0 {name=l24 lab=qu}
C {devices/lab_pin.sym} 740 -260 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 780 -230 3 0 {name=l26 lab=upt}
C {devices/lab_pin.sym} 780 -260 0 1 {name=l27 lab=vss}
T {pass gate stands in for one inverter delay, 0.7u sets the skew to 5 ps} 890 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -40 0 0 {name=M6 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -70 1 0 {name=l28 lab=qu}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 780 -10 3 0 {name=l30 lab=upt}
C {devices/lab_pin.sym} 780 -40 0 1 {name=l31 lab=vdd}
T {equal to the nmos for a symmetric pass} 890 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -760 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -790 1 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1440 -760 0 0 {name=l33 lab=upi}
C {devices/lab_pin.sym} 1480 -730 3 0 {name=l34 lab=up}
C {devices/lab_pin.sym} 1480 -760 0 1 {name=l35 lab=vdd}
T {P/N 2, 65 ps edges into a pump switch gate and 10 fF} 1590 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -540 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -570 1 0 {name=l36 lab=up}
C {devices/lab_pin.sym} 1440 -540 0 0 {name=l37 lab=upi}
C {devices/lab_pin.sym} 1480 -510 3 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1480 -540 0 1 {name=l39 lab=vss}
T {same as the complement driver} 1590 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -260 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -290 1 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1440 -260 0 0 {name=l41 lab=upt}
C {devices/lab_pin.sym} 1480 -230 3 0 {name=l42 lab=upb}
C {devices/lab_pin.sym} 1480 -260 0 1 {name=l43 lab=vdd}
T {same as the true driver for equal edges} 1590 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -40 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -70 1 0 {name=l44 lab=upb}
C {devices/lab_pin.sym} 1440 -40 0 0 {name=l45 lab=upt}
C {devices/lab_pin.sym} 1480 -10 3 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1480 -40 0 1 {name=l47 lab=vss}
T {same as the true driver} 1590 -50 0 0 0.2 0.2 {}
T {DN AND DNB DRIVERS} 2300 -890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -760 0 0 {name=M9 l=0.13u w=1.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -790 1 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 2340 -760 0 0 {name=l49 lab=qd}
C {devices/lab_pin.sym} 2380 -730 3 0 {name=l50 lab=dni}
C {devices/lab_pin.sym} 2380 -760 0 1 {name=l51 lab=vdd}
T {strong pmos trims the falling-edge skew to 5 ps} 2490 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -540 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -570 1 0 {name=l52 lab=dni}
C {devices/lab_pin.sym} 2340 -540 0 0 {name=l53 lab=qd}
C {devices/lab_pin.sym} 2380 -510 3 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2380 -540 0 1 {name=l55 lab=vss}
T {light first stage, pair of the pass gate} 2490 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -260 0 0 {name=M13 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -290 1 0 {name=l56 lab=qd}
C {devices/lab_pin.sym} 2340 -260 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2380 -230 3 0 {name=l58 lab=dnt}
C {devices/lab_pin.sym} 2380 -260 0 1 {name=l59 lab=vss}
T {pass gate stands in for one inverter delay, 0.7u sets the skew to 5 ps} 2490 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -40 0 0 {name=M14 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -70 1 0 {name=l60 lab=qd}
C {devices/lab_pin.sym} 2340 -40 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2380 -10 3 0 {name=l62 lab=dnt}
C {devices/lab_pin.sym} 2380 -40 0 1 {name=l63 lab=vdd}
T {equal to the nmos for a symmetric pass} 2490 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 -760 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 -790 1 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 3040 -760 0 0 {name=l65 lab=dni}
C {devices/lab_pin.sym} 3080 -730 3 0 {name=l66 lab=dn}
C {devices/lab_pin.sym} 3080 -760 0 1 {name=l67 lab=vdd}
T {P/N 2, 65 ps edges into a pump switch gate and 10 fF} 3190 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -540 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 -570 1 0 {name=l68 lab=dn}
C {devices/lab_pin.sym} 3040 -540 0 0 {name=l69 lab=dni}
C {devices/lab_pin.sym} 3080 -510 3 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 3080 -540 0 1 {name=l71 lab=vss}
T {same as the complement driver} 3190 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 -260 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 -290 1 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 3040 -260 0 0 {name=l73 lab=dnt}
C {devices/lab_pin.sym} 3080 -230 3 0 {name=l74 lab=dnb}
C {devices/lab_pin.sym} 3080 -260 0 1 {name=l75 lab=vdd}
T {same as the true driver for equal edges} 3190 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -40 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3080 -70 1 0 {name=l76 lab=dnb}
C {devices/lab_pin.sym} 3040 -40 0 0 {name=l77 lab=dnt}
C {devices/lab_pin.sym} 3080 -10 3 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 3080 -40 0 1 {name=l79 lab=vss}
T {same as the true driver} 3190 -50 0 0 0.2 0.2 {}
T {LATE CLOCKS FOR THE LOCK DETECTOR} -120 200 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 300 0 0 {name=xref1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 300 0 0 {name=l80 lab=ref}
C {devices/lab_pin.sym} 40 300 0 1 {name=l81 lab=ref_d1}
T {0.34 ns at tt} -70 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 330 300 0 0 {name=xref2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 290 300 0 0 {name=l82 lab=ref_d1}
C {devices/lab_pin.sym} 370 300 0 1 {name=l83 lab=ref_d2}
T {0.34 ns} 260 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 660 300 0 0 {name=xref3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 620 300 0 0 {name=l84 lab=ref_d2}
C {devices/lab_pin.sym} 700 300 0 1 {name=l85 lab=ref_d3}
T {0.34 ns} 590 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 990 300 0 0 {name=xref4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 950 300 0 0 {name=l86 lab=ref_d3}
C {devices/lab_pin.sym} 1030 300 0 1 {name=l87 lab=ref_late}
T {0.16 ns cell trims the line to 1.2 ns} 920 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 480 0 0 {name=xdiv1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 480 0 0 {name=l88 lab=div}
C {devices/lab_pin.sym} 40 480 0 1 {name=l89 lab=div_d1}
T {same cell as in the ref line} -70 525 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 330 480 0 0 {name=xdiv2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 290 480 0 0 {name=l90 lab=div_d1}
C {devices/lab_pin.sym} 370 480 0 1 {name=l91 lab=div_d2}
T {same cell as in the ref line} 260 525 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 660 480 0 0 {name=xdiv3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 620 480 0 0 {name=l92 lab=div_d2}
C {devices/lab_pin.sym} 700 480 0 1 {name=l93 lab=div_d3}
T {same cell as in the ref line} 590 525 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 990 480 0 0 {name=xdiv4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 950 480 0 0 {name=l94 lab=div_d3}
C {devices/lab_pin.sym} 1030 480 0 1 {name=l95 lab=div_late}
T {same cell as in the ref line} 920 525 0 0 0.2 0.2 {}
