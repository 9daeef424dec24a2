* bias generator: output currents, swing products, supply current, start-up
.options method=trap

* ENABLE STEP AT 100 NS, FIXED SUPPLY
vs1 vdd1 0 {vdd}
ven1 en1 0 dc {vdd} pulse(0 {vdd} 100n 1n 1n 1 2)
x1 en1 o1 o2 o3 o4 o5 o6 o7 vdd1 0 bias

* REGULATED OUTPUTS THROUGH THEIR BLOCKS' LOAD RESISTORS
* Each regulated output passes through a copy of the rppd load that its block
* switches, so the drop is the swing product at the corner. The oscillator's
* tank and the converter's diodes have no such resistor.
xr2 o2 r2 0 rppd w=6e-6 l=3.9e-6 m=1 b=0
xr6a o6 r6a 0 rppd w=3e-6 l=5e-6 m=1 b=0
xr6b r6a r6b 0 rppd w=8e-6 l=2.95e-6 m=1 b=0
xr3 o3 r3 0 rppd w=1e-6 l=3.5e-6 m=1 b=0
xr5a o5 r5a 0 rppd w=1e-6 l=7e-6 m=1 b=0
xr5b r5a r5b 0 rppd w=0.5e-6 l=6e-6 m=1 b=0

* each load stands in for a consumer's 10 uA input diode
vm1 o1 l1 0
vm2 r2 l2 0
vm3 r3 l3 0
vm4 o4 l4 0
vm5 r5b l5 0
vm6 r6b l6 0
vm7 o7 l7 0
xl1 l1 l1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl2 l2 l2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl3 l3 l3 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl4 l4 l4 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl5 l5 l5 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl6 l6 l6 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xl7 l7 l7 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* SUPPLY RAMP OVER 5 US WITH EN TIED TO THE SUPPLY
vs2 vdd2 0 pwl(0 0 5u {vdd})
x2 vdd2 q1 q2 q3 q4 q5 q6 q7 vdd2 0 bias
vm8 q7 m7 0
vm9 q1 m1 0
xm1 m1 m1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xm2 q2 q2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xm3 q3 q3 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xm4 q4 q4 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xm5 q5 q5 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xm6 q6 q6 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xm7 m7 m7 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

.control
set num_threads=1
op
let t = i(vm1) * 1e6
echo i_vco_ua = $&t
let t = i(vm2) * 1e6
echo i_vcobuf_ua = $&t
let t = i(vm3) * 1e6
echo i_pre_ua = $&t
let t = i(vm4) * 1e6
echo i_c2c_ua = $&t
let t = i(vm5) * 1e6
echo i_div32_ua = $&t
let t = i(vm6) * 1e6
echo i_out_ua = $&t
let t = i(vm7) * 1e6
echo i_cp_ua = $&t

* CONSTANT-GM OUTPUT
let t = i(vm7) * 1e6
echo i_unit_min_ua = $&t
echo i_unit_max_ua = $&t

* REGULATED OUTPUTS
let units = vector(6)
let units[0] = i(vm1)
let units[1] = i(vm2)
let units[2] = i(vm3)
let units[3] = i(vm4)
let units[4] = i(vm5)
let units[5] = i(vm6)
let t = minimum(units) * 1e6
echo i_reg_min_ua = $&t
let t = maximum(units) * 1e6
echo i_reg_max_ua = $&t

* SWING PRODUCTS
* vcobuf, outbuf predriver and driver, prescaler, div32 stages 1 and 2 (mV)
let product = vector(6)
let product[0] = (v(o2) - v(r2)) * 1e3
let product[1] = (v(o6) - v(r6a)) * 1e3
let product[2] = (v(r6a) - v(r6b)) * 1e3
let product[3] = (v(o3) - v(r3)) * 1e3
let product[4] = (v(o5) - v(r5a)) * 1e3
let product[5] = (v(r5a) - v(r5b)) * 1e3
let t = product[0]
echo vcobuf_product_mv = $&t
let t = product[1]
echo outbuf_pre_product_mv = $&t
let t = product[2]
echo outbuf_product_mv = $&t
let t = product[3]
echo pre_product_mv = $&t
let t = product[4]
echo div32_product_mv = $&t
let t = product[5]
echo div32_stage2_product_mv = $&t
* the same products at tt on the schematic of commit 0f0b4e6
let typical = vector(6)
let typical[0] = 1.8036
let typical[1] = 4.5496
let typical[2] = 1.0449
let typical[3] = 9.6914
let typical[4] = 18.66
let typical[5] = 31.828
let deviation = 100 * abs(product / typical - 1)
let t = maximum(deviation)
echo swing_product_dev_pct = $&t

* REGULATOR MARGINS
let t = v(x1.at) - v(x1.ngr)
echo reg_amp_top_v = $&t
let t = v(x1.ngr)
echo reg_amp_out_v = $&t
let t = v(x1.pr) - v(x1.x)
echo reg_follower_vds_v = $&t
let t = (v(x1.x) - v(x1.tap)) * 1e3
echo reg_offset_mv = $&t
let t = v(vdd1) - v(x1.at)
echo reg_tail_vsd_v = $&t

let t = -i(vs1) * 1e3
echo i_ma = $&t
let t = i(vm7)
set icp = "$&t"
let t = i(vm1)
set ireg = "$&t"
let t = v(vdd1)
set vs = "$&t"

* SUPPLY SENSITIVITY OVER VDD -5 % TO +5 %
let t = 0.95 * $vs
alter vs1 dc = $&t
op
let t = i(vm7)
set ilow = "$&t"
let t = i(vm1)
set ireglow = "$&t"
let t = 1.05 * $vs
alter vs1 dc = $&t
op
let t = 100 * (i(vm7) - $ilow) / $icp
echo line_pct = $&t
let t = 100 * (i(vm1) - $ireglow) / $ireg
echo line_reg_pct = $&t
alter vs1 dc = $vs

* DISABLED
alter ven1 dc = 0
op
let t = -i(vs1) * 1e9
echo i_off_na = $&t
let t = i(vm7) * 1e9
echo i_cp_off_na = $&t
let t = i(vm1) * 1e9
echo i_reg_off_na = $&t

* START-UP
tran 1n 10u 0 5n
let thr = 0.9 * $icp
meas tran tstart when i(vm7)=$&thr rise=1 > /dev/null
let t = (tstart - 100n) * 1e9
echo start_en_ns = $&t
let thr = 0.9 * $ireg
meas tran tregstart when i(vm1)=$&thr rise=1 > /dev/null
let t = (tregstart - 100n) * 1e9
echo start_reg_en_ns = $&t
meas tran iramp find i(vm8) at=9u > /dev/null
let t = iramp * 1e6
echo i_cp_ramp_ua = $&t
meas tran iregramp find i(vm9) at=9u > /dev/null
let t = iregramp * 1e6
echo i_reg_ramp_ua = $&t
.endc
.end
