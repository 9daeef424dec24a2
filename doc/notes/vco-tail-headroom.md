# Oscillator tail headroom and pushing

The core stacks M7 (or M8), M9 (or M10) and the tail M6 across VDD, so the tail's vds is what
VDD leaves after the PMOS Vsg and the NMOS Vgs. We want M6's vds at least 0.2 V above its vdss
at ss (1.14 V, 125 C), and the pushing at half of what it was. Neither is met. The best
figures are 0.071 V of margin at ss and -63 to -98 kHz/uA, from the runs of commit aa562a3 in
the note Oscillator drift over temperature (vco bench, schematic). That core was not kept
(attempt 5 below), so the design reads -0.022 V at ss.

The margin is read at the operating point, before the core oscillates. Once it does, the
tail's mean voltage rose by about 130 mV in the earlier design (note Unfiltered tail current),
so the figure is the start-up case, which the mirror must also meet.

## What failed

- Margin at ss: -0.065 V on the design of commit c8126f9 (vds 0.115 V, vdss 0.180 V, tail
  2.43 mA), and 0.071 V after the changes below (vds 0.228 V, vdss 0.157 V, tail 1.65 mA).
- Pushing: -82.4 kHz/uA at tt, -91.9 at ss and -94.6 at ff before, and -81.0, -63.1 and
  -97.5 after. Halving asks for about -41 to -47.

## Cause

At 125 C and 1.14 V, 0.2 V of margin needs vds near 0.36 V, so the PMOS Vsg and NMOS Vgs
together must stay below about 0.78 V. With the tail at 1.4 to 2.4 mA they sum to 0.89 to
1.03 V at ss, and each 50 mV less asks about three times the width. vdss does not help: it sits
at 0.157 V at 125 C with M6 at 5 or 2.5 uA a finger, its weak-inversion floor.

The pushing does not depend on vtune (-81.6 kHz/uA at vtune 0 V, -91.9 at 1.2 V, old core,
tt), nor on the buffers (-86.3 with vcobuf and outbuf cut from the tank). It falls as fixed
capacitance is added (-58.3 with C1 doubled), and it is -58 in band 0 and -104 in band 31.
So it is the core's own voltage-dependent capacitance, which the amplitude sweeps over a wider
range as the tail current grows (amplitude 0.918 to 0.933 V for +90 uA at tt).

## Attempts

Each row is a run of the vco bench's own functions on a copy of the netlist (tt, 27 C, band 17,
vtune 0.6 V, the regulated bias where marked), except where a full bench run is named. The
margin at ss comes from the operating point at 125 C and 1.14 V.

| Attempt | Change | f at tt (MHz) | Pushing (kHz/uA) | Margin at ss (V) |
|---|---|---|---|---|
| 0 | design of c8126f9 | 3672.2 | -82.3 | -0.065 |
| 1 | NMOS pair 360 um at 0.26 um, PMOS 500 um, tail 2 mA | 3136.6 | -100.5 | 0.108 |
| 1 | NMOS pair 480 um at 0.26 um, PMOS 800 um, tail 2 mA | 2815.9 | -92.9 | 0.148 |
| 2 | NMOS pair at 0.26 um, width kept | 3586.4 | -81.7 | -0.022 |
| 2 | the same, 80 um wide | 3680.7 | -72.3 | -0.002 (regulated bias) |
| 2 | both pairs at 0.26 um | 3340.1 | -82.5 | -0.039 |
| 2 | NMOS at 0.26 um, PMOS 250 um | 3815.2 | -78.3 | -0.048 |
| 3 | tail at 1.8 mA (old core) | 3735.3 | -82.0 | |
| 3 | tail at 3.6 mA (old core) | 3605.4 | -74.9 | |
| 3 | NMOS at 0.26 um, tail 2 mA at half density (regulated bias) | 3622.3 | -78.6 | 0.071 |
| 3 | the same at 1.6 mA | | | 0.097 |
| 4 | NMOS at 0.26 um, 16 pF on the tail node, read after 20 ns | 3604.7 | -57.7 | |
| 4 | the same with 32 pF | 3605.4 | -55.6 | |

Attempt 1 meets the margin at tt (0.206 and 0.238 V) but not at ss, and takes the tank 15 to
23 % below its band plan, which no bank trim can recover. Attempt 3 at 2 mA is the design
now (commit aa562a3). Its full bench runs read 0.139 V at tt and 0.223 V at ff.

With a capacitor on the tail node, the tail's mean voltage settles over some 10 ns once the
core oscillates, so the bench's 2.5 ns start-up reads 6 MHz and 20 % of pushing off the
settled value (-49.2 against -57.7 kHz/uA at 16 pF). The 30 % cut that remains would cost
the bench's CPU time three times over in longer transients, so the tail stays without one.

Attempt 5 kept the core of commit c8126f9 (NMOS pair at 0.13 um, tail at 2.6 mA) on the
regulated bias, because the model bench at ff on the core of attempt 3 read bandwidth_window_low
1.484 MHz against 1.5 (note Bandwidth window at ff on the longer NMOS pair), a row that the
old core meets. The vco bench on commit 4ae2466 (schematic, one run a corner) reads:

| Corner | tail_ma | tail_margin_v | pushing_khz_per_ua | drift_signed_mhz |
|---|---|---|---|---|
| tt | 2.323 | 0.042 | -82.13 | -4.88 |
| ss | 1.897 | -0.022 | -62.06 | -8.05 |
| ff | 3.028 | 0.123 | -85.07 | -1.32 |

## Fix

None yet. The rows stay in the pending list with the figures above. Both limits need either
a lower tail current with a smaller swing, or a swing that no longer follows the tail, for
example an amplitude loop.
