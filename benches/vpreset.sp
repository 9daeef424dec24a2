* calibration preset: tap fractions, ladder current, settling, off leakage
.options method=trap
.param s1v=0 s0v=0 vstart=0

* FORCE RISES AT 100 NS INTO THE FILTER CAPACITANCE
vs vdd 0 {vdd}
vf force 0 dc {vdd} pulse(0 {vdd} 100n 200p 200p 1 2)
vs1 sel1 0 {s1v}
vs0 sel0 0 {s0v}
x1 force sel1 sel0 vcp vdd 0 vpreset
* 88 pF stands in for the loop filter capacitors
cl vcp 0 88p
.ic v(vcp)={vstart}

* SAME, INTO THE LOOP FILTER
vs3 vdd3 0 {vdd}
x3 force sel1 sel0 vcp3 vdd3 0 vpreset
xf vcp3 vtune 0 lpf
* 0.5 pF stands in for the varactors on vtune
cv vtune 0 0.5p
.ic v(vcp3)={vstart} v(vtune)={vstart}

* FORCE LOW, OUTPUT HELD BY A SOURCE
vs2 vdd2 0 {vdd}
vlk vcp2 0 0.3
x2 0 sel1 sel0 vcp2 vdd2 0 vpreset

.control
set num_threads=1
op
let t = v(vdd)
set vs = "$&t"
let t = -i(vs) * 1e6
echo i_ua = $&t

* TAPS AND OFF LEAKAGE AT EVERY CODE
set leak = 0
set taperr = 0
foreach code 00 01 10 11
  if $code = 00
    alter vs1 dc = 0
    alter vs0 dc = 0
    set name = tap00_frac
    set want = 0.4
  end
  if $code = 01
    alter vs1 dc = 0
    alter vs0 dc = $vs
    set name = tap01_frac
    set want = 0.5
  end
  if $code = 10
    alter vs1 dc = $vs
    alter vs0 dc = 0
    set name = tap10_frac
    set want = 0.6
  end
  if $code = 11
    alter vs1 dc = $vs
    alter vs0 dc = $vs
    set name = tap11_frac
    set want = 0.7
  end
  foreach vc 0.3 0.9
    alter vlk dc = $vc
    op
    let t = abs(i(vlk)) * 1e9
    if t > $leak
      set leak = "$&t"
    end
  end
  let t = v(vcp) / v(vdd)
  echo $name = $&t
  let err = abs(t - $want) * 100
  if err > $taperr
    set taperr = "$&err"
  end
end
echo leak_na = $leak
echo tap_error_pct = $taperr

* SETTLING FROM EITHER RAIL TO WITHIN 5 MV
set worst = 0
set worstf = 0
foreach code 00 01 10 11
  if $code = 00
    alterparam s1v = 0
    alterparam s0v = 0
  end
  if $code = 01
    alterparam s1v = 0
    alterparam s0v = $vs
  end
  if $code = 10
    alterparam s1v = $vs
    alterparam s0v = 0
  end
  if $code = 11
    alterparam s1v = $vs
    alterparam s0v = $vs
  end
  foreach start 0 $vs
    alterparam vstart = $start
    reset
    tran 2n 30u 0 20n
    meas tran vend find v(vcp) at=30u > /dev/null
    if $start < 0.5
      let level = vend - 5m
    else
      let level = vend + 5m
    end
    meas tran tlast when v(vcp)=$&level cross=last > /dev/null
    meas tran tlastf when v(vtune)=$&level cross=last > /dev/null
    let t = (tlast - 100n) * 1e6
    let tf = (tlastf - 100n) * 1e6
    echo code $code from $start V: $&t us into 88 pF, $&tf us at vtune through the filter
    if t > $worst
      set worst = "$&t"
    end
    if tf > $worstf
      set worstf = "$&tf"
    end
  end
end
echo settle_us = $worst
echo settle_filter_us = $worstf
.endc
.end
