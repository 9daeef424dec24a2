* bias generator: output currents, supply current, start-up
.options method=trap

* ENABLE STEP AT 100 NS, FIXED SUPPLY
vs1 vdd1 0 {vdd}
ven1 en1 0 dc {vdd} pulse(0 {vdd} 100n 1n 1n 1 2)
x1 en1 o1 o2 o3 o4 o5 o6 o7 vdd1 0 bias
* each load stands in for a consumer's 10 uA input diode
vm1 o1 l1 0
vm2 o2 l2 0
vm3 o3 l3 0
vm4 o4 l4 0
vm5 o5 l5 0
vm6 o6 l6 0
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
xm1 q1 q1 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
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
let units = vector(7)
let units[0] = i(vm1)
let units[1] = i(vm2)
let units[2] = i(vm3)
let units[3] = i(vm4)
let units[4] = i(vm5)
let units[5] = i(vm6)
let units[6] = i(vm7)
let t = minimum(units) * 1e6
echo i_unit_min_ua = $&t
let t = maximum(units) * 1e6
echo i_unit_max_ua = $&t
let t = -i(vs1) * 1e3
echo i_ma = $&t
let t = i(vm7)
set icp = "$&t"
let t = v(vdd1)
set vs = "$&t"

* SUPPLY SENSITIVITY OVER VDD -5 % TO +5 %
let t = 0.95 * $vs
alter vs1 dc = $&t
op
let t = i(vm7)
set ilow = "$&t"
let t = 1.05 * $vs
alter vs1 dc = $&t
op
let t = 100 * (i(vm7) - $ilow) / $icp
echo line_pct = $&t
alter vs1 dc = $vs

* DISABLED
alter ven1 dc = 0
op
let t = -i(vs1) * 1e9
echo i_off_na = $&t
let t = i(vm7) * 1e9
echo i_cp_off_na = $&t

* START-UP
tran 1n 10u 0 5n
let thr = 0.9 * $icp
meas tran tstart when i(vm7)=$&thr rise=1 > /dev/null
let t = (tstart - 100n) * 1e9
echo start_en_ns = $&t
meas tran iramp find i(vm8) at=9u > /dev/null
let t = iramp * 1e6
echo i_cp_ramp_ua = $&t
.endc
.end
