v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE RECEIVER} -400 -420 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -330 0 0 {name=p1 lab=ref_in}
C {devices/opin.sym} -250 -300 0 0 {name=p2 lab=ref}
C {devices/iopin.sym} -400 -270 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
T {INPUT INVERTER} -60 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 1 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=ref_in}
C {devices/lab_pin.sym} 20 -120 3 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd}
T {W 2x the nmos puts the threshold at 0.60 V, mid-rail} 130 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 1 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 80 0 0 {name=l6 lab=ref_in}
C {devices/lab_pin.sym} 20 110 3 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l8 lab=vss}
T {W 4u gives a 45 ps fall at mid from the 200 ps input ramp} 130 70 0 0 0.2 0.2 {}
T {OUTPUT INVERTER} 640 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -180 1 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l10 lab=mid}
C {devices/lab_pin.sym} 720 -120 3 0 {name=l11 lab=ref}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l12 lab=vdd}
T {half the input stage, drives the pfd clock, a delay line and 10 fF with 35 ps edges at tt} 830 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 50 1 0 {name=l13 lab=ref}
C {devices/lab_pin.sym} 680 80 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 720 110 3 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 720 80 0 1 {name=l16 lab=vss}
T {P/N 2 as in the input stage} 830 70 0 0 0.2 0.2 {}
