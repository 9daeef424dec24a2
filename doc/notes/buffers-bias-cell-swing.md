# vcobuf swing at ff with the tails on the bias cell

## What failed

The buffers bench fed vcobuf's and outbuf's tails from ideal 10 uA references
until the block benches were moved onto the bias cell, as the synthesizer
feeds them. In the clean-clone CI run of commit 7226080 (schematic, the
prescaler from its extraction) vcobuf's single-ended swing read 0.4492 V at
its best corner but 0.3933 V at ff, against 0.4 V; outbuf held at 0.4037 V. The third design review measured the same fall (0.393 V at ff) and
larger ones at the cold crossings.

## Cause

The bias cell is a constant-gm reference, so its output follows the devices'
mobility and the rppd's value. At ff and -40 C it gives 8.9 uA where tt gives
10 uA, and vcobuf's load, an rppd of the same corner at its low end (res_bcs),
turns the smaller tail current into a smaller swing. Nothing in the buffer
limits the swing once the tail current falls.

## Fix

Sizing the tail mirror up by the 11 % it misses would only move the miss to
the hot corners, where the constant-gm current is largest and the headroom
least, so it was not tried. The bias cell instead gained a swing-regulated
current for the CML tails and the oscillator (ib_vco, ib_vcobuf, ib_pre,
ib_c2c, ib_div32, ib_out). The pump's output ib_cp stays on the constant-gm
core, because the pump takes only its amplifier and tail bias from it and
sets its own current from 0.2 VDD across its rppd unit.

### The regulated current

The pump's unit is reused. A divider of the pump's 96 kohm rppd units (one
over four in parallel) sets a tap at 0.2 VDD, a PMOS-input amplifier biased
from the constant-gm core forces it across a 24 kohm rppd of 1 um width (the
width of the prescaler's and div32's first-stage loads) through a wide NMOS
follower, and a PMOS diode in the follower's drain feeds the six outputs 1:1.
The current is 0.2 VDD / R, so each block's I R_load holds a fixed fraction
of VDD while the rppd's sheet value and temperature move. The loop starts
with the core, because the amplifier's tail is on, so no start-up of its own
is needed. An NMOS switch opens the divider when the cell is disabled.

The bias bench passes each regulated output through a copy of the load
resistor of the block it feeds and prints the drop as that block's swing
product. Figures below are from the schematic, `signoff sim` of the bias
bench at commit 981d4cd (tt, ss, ff) and of benches/crossings.toml at the
four crossings. The row bias_swing_product holds the worst change from tt to
10 %.

| Corner | Regulated output (uA) | Worst product change from tt (%) | Amplifier output margin (V) | ib_cp (uA) |
|---|---|---|---|---|
| tt | 9.99 to 10.00 | 0.00 | 0.21 | 10.0 |
| ss | 8.63 to 8.64 | 4.36 | 0.25 | 12.6 |
| ff | 11.73 to 11.75 | 6.16 | 0.19 | 8.88 |
| slow_cold | 8.59 to 8.61 | 6.39 | 0.15 | 6.31 |
| fast_hot | 10.85 to 10.87 | 0.32 | 0.27 | 17.25 |
| ss_passive | 10.85 to 10.87 | 0.29 | 0.25 | 17.17 |
| ff_passive | 9.61 to 9.63 | 4.75 | 0.18 | 6.64 |

The change follows VDD (-5 % at 1.14 V, +5 % at 1.26 V), and the rest is the
amplifier's offset, which reaches +11 mV at 125 C. The amplifier output
margin is the drain-source voltage left across its output device. At tt,
the same bench with `--at temp=-40,27,125` gives 10.02, 10.00 and 10.05 uA
on the regulated outputs, where ib_cp gives 7.45, 10.00 and 14.85 uA.

### Attempt 1: regulated bias, buffers unchanged

`signoff sim signoff/kakariki.toml buffers` with the regulated bias and the
buffers as they were (vcobuf tail 320 units, outbuf 130 and 490 units):

| Corner | vcobuf swing (V) | outbuf swing (V) |
|---|---|---|
| ss | 0.3835 | 0.3730 |
| ff | 0.4762 | 0.5326 |

ff is met with margin. ss now misses, because the constant-gm core had given
12.6 uA at ss and the regulated current gives 8.6 uA, while the pairs at ss
and 125 C do not switch fully on a 0.3 V tank swing at 4.4 GHz. Their swing
then falls faster than I R_load (0.449 V at 2.89 mA of vcobuf supply current,
0.384 V at 2.34 mA).

### Attempt 2: larger tails

vcobuf's tail went to 380 units and outbuf's to 150 and 565 units, which
puts back about the current that the constant-gm core gave at ss. The
buffers bench read 0.4232 / 0.4125 V at ss and 0.4912 / 0.5315 V at tt.
outbuf was met by 3 %, and at ss_passive it read 0.3689 V.

### Attempt 3: outbuf predriver at 175 units

The predriver's tail went to 175 units (1.75 mA), so the driver sees a
larger swing. The buffers bench on the schematic (prescaler extracted):

| Corner | vcobuf swing (V) | outbuf swing (V) | vcobuf tail minimum (V) | outbuf tail minimum (V) | vcobuf current (mA) | outbuf current (mA) |
|---|---|---|---|---|---|---|
| tt | 0.4911 | 0.5465 | 0.19 | 0.13 | 3.61 | 6.42 |
| ss | 0.4232 | 0.4245 | 0.16 | 0.13 | 2.96 | 4.91 |
| ff | 0.5338 | 0.6290 | 0.23 | 0.13 | 4.30 | 8.03 |

Every buffers row is met at tt, ss and ff. The tail minimum is the lowest
instant of the tail node over the four cases. The predriver's larger swing
lowers the driver's common source, so outbuf's driver tail sits at 0.13 V at
every corner (0.15 V at tt with 150 predriver units). At the crossings
(`signoff sim benches/crossings.toml buffers --corner C`, same netlists)
vcobuf and outbuf read 0.4589 / 0.4858 V at slow_cold, 0.4448 / 0.4560 V at
fast_hot, 0.4047 / 0.3779 V at ss_passive and 0.5348 / 0.6506 V at
ff_passive, so outbuf missed at ss_passive. There the regulated current is
10.9 uA and the driver's tail, asked for 6.1 mA, sat at 0.13 V and delivered
about 3.7 mA. The res_bcs loads need 11 % more current than at tt for the
same swing, and the slow pair at 125 C needs more gate drive, so the tail
runs out of saturation.

### Attempt 4: current into the driver, not the predriver

The predriver went back to 150 units, which raises the driver's common
source, and the driver's tail went to 650 and then 760 units. A tail out of
saturation still gives more current with more width. At 650 units outbuf
read 0.4332 V at ss and 0.3853 V at ss_passive. At 760 units it read
0.4017 V at ss_passive and met every corner and crossing.

### Attempt 5: loads widened for the larger currents

The loads had been sized for 0.5 mA/um of peak current at the old tails, so
vcobuf's went from 6u by 3.9u to 8u by 5.29u and outbuf's driver loads from
8u by 2.95u to 16u by 6.16u (180.4 and 104.5 ohm at tt, as before). The
extra capacitance of the wider loads moved every swing by 2 mV or less. The
bias bench's copies of the two loads follow them.

The design as it stands, from the buffers bench on the schematics of commit
981d4cd (prescaler extracted), tt, ss and ff from signoff/kakariki.toml and
the crossings from benches/crossings.toml:

| Corner | vcobuf swing (V) | outbuf swing (V) | vcobuf tail minimum (V) | outbuf tail minimum (V) | vcobuf current (mA) | outbuf current (mA) | outbuf rise (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0.4904 | 0.5987 | 0.19 | 0.12 | 3.61 | 7.30 | 44.2 |
| ss | 0.4230 | 0.4555 | 0.16 | 0.12 | 2.96 | 5.49 | 47.2 |
| ff | 0.5323 | 0.6980 | 0.23 | 0.14 | 4.30 | 9.26 | 42.1 |
| slow_cold | 0.4581 | 0.5340 | 0.11 | 0.08 | 3.02 | 5.73 | 43.4 |
| fast_hot | 0.4443 | 0.4879 | 0.22 | 0.14 | 3.83 | 7.44 | 46.2 |
| ss_passive | 0.4042 | 0.4011 | 0.15 | 0.11 | 3.37 | 6.21 | 47.9 |
| ff_passive | 0.5341 | 0.7271 | 0.25 | 0.15 | 3.65 | 7.86 | 41.5 |

With the constant-gm core the design review read 0.323 / 0.311 V at
slow_cold, 0.481 / 0.487 V at fast_hot, 0.430 / 0.399 V at ss_passive and
0.361 / 0.377 V at ff_passive. Both buffers now hold 0.4 V everywhere, with
least margin at ss_passive (0.3 % for outbuf, 1 % for vcobuf). The tails sit
lowest at slow_cold (0.08 V in outbuf's driver, 0.11 V in vcobuf), where the
-40 C pairs still switch fully on the smaller current. The larger tails add
about 2.1 mA to outbuf and 0.5 mA to vcobuf at tt, about 3 mW.

### Other benches on the regulated bias

These were run once each with `signoff sim signoff/kakariki.toml BENCH` on
the schematics (prescaler extracted): cp, divider and vco at commit 981d4cd,
prescaler, prescaler_mismatch and div32 at commit 3e4b97d, whose cells for
those benches are the same. Every row they hold was met.

| Bench | Corner | Figures |
|---|---|---|
| prescaler | tt, ss, ff | errors 0, top_ghz 6.00, 4.95, 6.75 |
| prescaler_mismatch | ss, ten samples | errors 0 in every sample |
| div32 | tt, ss, ff | ratio_errors 0, and 0 at 70 % input |
| cp | tt | mismatch_pct 0.099 |
| divider | ss | ratio_errors 0, div_delay_spread_ps 0.483 |
| vco | tt, ss, ff | tail_ma 2.32, 1.90, 3.03; amp_v 0.917, 0.787, 1.032; f_min_ghz 3.359, 3.337, 3.331; f_max_ghz 3.997, 4.070, 3.868 |

The oscillator's tail now follows the regulated current, so at ss it falls
from the 2.43 mA that the design review read on the constant-gm core to
1.90 mA, and at ff it rises from 2.44 to 3.03 mA. Its band frequencies move
with it through the pushing (-59 to -79 kHz/uA), so the band tables that
the logic bench and the model read describe the constant-gm bias until they
are regenerated.
