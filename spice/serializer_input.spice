* The serializer's clock receiver is taken to be an unterminated CML pair
* close to the synthesizer, so the driver sees gate and route capacitance only.
.subckt serializer_input inp inn vdd vss

* ROUTE
* About 150 um of shielded route on the upper metals, each side.
croute_p inp vss 30f
croute_n inn vss 30f

* INPUT PAIR
* A 10u pair switches its 2 mA tail on the 0.4 V swing of the driver.
xm1 outn inp tail vss sg13_lv_nmos w=10u l=0.13u ng=5 m=1
xm2 outp inn tail vss sg13_lv_nmos w=10u l=0.13u ng=5 m=1

* LOADS AND TAIL
* 200 ohm gives the pair its usual gain of about 2, so the Miller part of
* the gate capacitance is as in the receiver. The tail is ideal because
* only the bias point of the gates matters here.
xr1 vdd outn vss rppd w=2e-6 l=1.3e-6 m=1 b=0
xr2 vdd outp vss rppd w=2e-6 l=1.3e-6 m=1 b=0
itail tail vss 2m

* NEXT STAGE
cnext_p outp vss 20f
cnext_n outn vss 20f
.ends serializer_input
