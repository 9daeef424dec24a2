# Oscillator drift over temperature

The oscillator's tail mirrors ib_vco 200:1 inside the cell (M1 to M5, then M6 at ten units of
M5). ib_vco now comes from the bias cell's swing-regulated output, 0.2 VDD across an rppd,
which holds 9.98 uA from 27 to 57 C at tt. Before, it came from the constant-gm unit, which
rose by about 15 % per 30 C and carried the tail with it.

The vco bench prints the figures below at every corner:

| Figure | Meaning |
|---|---|
| tail_margin_v | M6's vds less its vdss, at the operating point of the calibrated band at vtune 0.6 V |
| pushing_khz_per_ua | Frequency change per uA of tail current, from a 0.5 uA step into ib_vco |
| drift_mhz | Frequency change per 30 C at the same band and vtune, magnitude |
| drift_signed_mhz | The same change with its sign, for heating |

The drift comes from a second short run of the pushing case, 30 C hotter (30 C cooler at ss,
whose 125 C is the top of the range). It reads frequency only, from its own operating point.

## Figures before and after

Before is the design of commit c8126f9 with the constant-gm bias, after is commit aa562a3
with the regulated bias merged (vco bench, schematic, one run a corner). At ss the earlier
bench stepped to 155 C, so its drift was read again at 95 and 125 C from a three-case run of
the bench's own functions on the same netlist (band 17).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| tail_ma | 2.323 | 1.986 | 2.429 | 1.650 | 2.439 | 2.591 |
| tail_margin_v | 0.042 | 0.139 | -0.065 | 0.071 | 0.154 | 0.223 |
| pushing_khz_per_ua | -82.36 | -81.03 | -91.93 | -63.10 | -94.64 | -97.52 |
| drift_signed_mhz | -25.19 | -5.33 | -21.55 | -10.54 | -26.39 | +2.82 |
| kvco (MHz/V) | 113.3 | 121.4 | 105.1 | 121.2 | 119.2 | 124.9 |
| amp_v | 0.917 | 0.821 | 0.913 | 0.686 | 0.945 | 0.916 |
| f_min_ghz | 3.3601 | 3.3505 | 3.3123 | 3.3262 | 3.3756 | 3.3242 |
| f_max_ghz | 3.9983 | 4.0017 | 4.0045 | 4.0671 | 3.9398 | 3.8686 |
| overlap_pct | 157.5 | 162.1 | 128.4 | 138.5 | 185.3 | 187.6 |

The drift band is the calibrated one (17 at tt, 16 at ss, 22 at ff after). That core was
not kept, because it cost the model's bandwidth window at ff (note Bandwidth window at ff on the
longer NMOS pair). The design of commit 4ae2466 keeps the core of c8126f9 on the regulated bias and
reads a drift of -4.88, -8.05 and -1.32 MHz per 30 C at tt, ss and ff, with Kvco 113.4, 115.8
and 116.5 MHz/V (vco bench, schematic, one run a corner). The windows below are those of commit
aa562a3. On the kept core, Kvco over drift, which scales them, is 2 % larger at tt, 25 %
larger at ss and twice as large at ff. With the old core
and the regulated bias alone, tt already read -4.88 MHz per 30 C and -82.1 kHz/uA.

What is left of the drift is mostly the tail's own mirror. M5 is a diode whose vds falls with
temperature (0.306 to 0.287 V from 27 to 57 C at tt), while M6's vds rises (0.264 to
0.288 V) as the core's Vgs falls, so the tail gains 4.7 % per 30 C at tt and 6.7 % at ss
from a nearly constant ib_vco. Through the pushing that is about -7.5 MHz at tt, against which the
tank itself moves by about +2 MHz. M5 and M6 at 1 um or 2 um cut the tail's step to 3.8 % and
2.5 % at tt, but their higher vdss cost 5 to 21 mV of margin, so L stays 0.5 um.

## Window after calibration

Calibration leaves vtune within 1/3 to 2/3 of VDD, and the pump holds its current from 0.3 to
0.9 V. The temperature change that the window holds is the vtune headroom times Kvco over the
drift per degree. The drift is negative at tt and ss, so heating moves vtune up and cooling
moves it down; at ff both turn round.

| Corner | Heating, worst lock (C) | Cooling, worst lock (C) | Either way, lock at 0.6 V (C) |
|---|---|---|---|
| tt before | 13 | 13 | 40 |
| tt after | 68 | 68 | 205 |
| ss before | 20 | 12 | 44 |
| ss after | 48 | 28 | 103 |
| ff before | 8 | 16 | 41 |
| ff after | 159 | 80 | 399 |

The worst lock is the calibration bound on the side that the drift drives vtune towards:
0.1 V from either end at tt, 0.14 V above and 0.08 V below at ss (1.14 V), 0.06 V above and
0.12 V below at ff (1.26 V). Kvco is the bench's secant from 0.55 to 0.65 V. Near the window's
ends it is about 0.7 of that, so a lock close to an end holds about 30 % less. The ss corner
sits at 125 C, so only cooling applies there, and a lock at 1/3 of VDD holds about 28 C of it.

The loop bench at tt on commit aa562a3 locked in band 18 at vtune 0.510 V, with 96.3 MHz/V
from its own fit of that band with the real dividers (settling and transistor runs,
schematic). From there the window holds about 210 C of heating and 110 C of cooling at the
tt drift.
