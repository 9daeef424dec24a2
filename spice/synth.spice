* kakariki-synth: transistor level of the whole synthesizer
* The coil (lp, ln) and the serializer's clock input lie outside.
.subckt synth ref_in lp ln clk_p clk_n band4 band3 band2 band1 band0 icode4 icode3 icode2 icode1 icode0
+ bias_en cp_en force sel1 sel0 p3 p2 p1 p0 s1 s0 ref div mon ref_late div_late vdd vss

* BIAS AND REFERENCE
xbias bias_en ib_vco ib_vcobuf ib_pre ib_c2c ib_div32 ib_out ib_cp vdd vss bias
xrefbuf ref_in ref vdd vss refbuf

* DETECTOR, PUMP AND FILTER
xpfd ref div up upb dn dnb ref_late div_late vdd vss pfd
xcp up upb dn dnb icode4 icode3 icode2 icode1 icode0 cp_en ib_cp vcp vdd vss cp
xvpreset force sel1 sel0 vcp vdd vss vpreset
xlpf vcp vtune vss lpf

* OSCILLATOR AND BUFFERS
xvco lp ln vtune band4 band3 band2 band1 band0 ib_vco vdd vss vco
xvcobuf lp ln ckp ckn ib_vcobuf vdd vss vcobuf
xoutbuf lp ln clk_p clk_n ib_out vdd vss outbuf

* DIVIDERS
xdivider ckp ckn p3 p2 p1 p0 s1 s0 div ib_pre ib_c2c vdd vss divider
xmonitor ckp ckn mon ib_div32 vdd vss monitor_div

* WIRE ESTIMATES
* 0.2 fF/um: tank to the buffers 80 um, vcobuf to both dividers 150 um,
* div to the detector and the logic 200 um, ref 150 um
clp lp vss 16f
cln ln vss 16f
cckp ckp vss 30f
cckn ckn vss 30f
cdiv div vss 40f
cref ref vss 30f
.ends synth
