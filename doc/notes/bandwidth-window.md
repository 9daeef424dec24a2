# Bandwidth after trim with lock at the window's ends

## What failed

The rows `bandwidth_window_low`, `bandwidth_window_high` and `peaking_window`
(design review, finding 4) take the model's closed-loop response after the
trim with lock moved by ratio writes to vtune 0.35, 0.6 and 0.85 V. Such a
write predicts vtune within 1/4 to 3/4 of VDD, so no recalibration follows
and the pump keeps the code that the trim chose at the calibration point.

`window_response` of `benches/model.py` at commit 8de37b6, run on the
characterisations that CI's run of commit 1ea5b96 left at tt, ss and ff (the
same blocks and band and icode of the cold start; an exploratory run of the
function alone, not a bench run), reads:

| Corner | Kvco at 0.35, 0.6, 0.85 V (MHz/V) | Bandwidth at 0.35, 0.6, 0.85 V (MHz) | Worst peaking (dB) |
|---|---|---|---|
| tt | 62.8, 98.2, 80.8 | 1.41, 2.15, 1.80 | 1.03 |
| ss | 76.3, 95.8, 65.2 | 1.70, 2.10, 1.48 | 1.25 |
| ff | 40.5, 92.0, 92.6 | 0.95, 2.15, 2.18 | 1.48 |

`signoff sim benches/crossings.toml model --corner C` at commit 8de37b6
(schematics, extracted prescaler) read 1.10 MHz at slow_cold (0.85 V, Kvco
61 MHz/V) and 1.74 MHz at fast_hot (0.85 V), peaking 1.14 and 1.04 dB.

So the least bandwidth misses 1.5 MHz at every corner, while the greatest
bandwidth and the peaking hold.

## Cause

The varactor is a MOS capacitor whose C-V step is centred on the window
(gate biased at 0.875 vdd). Its slope, and so Kvco, falls by a third to a
half between mid-window and the window's ends, and at ff the low end lies
past the step. The trim sets Icp so that Icp Kvco is right at the
calibration point, which lands within 1/3 to 2/3 of VDD; a later write
within one band moves lock along the curve with the same Icp.

## What icode would hold it

The same exploratory use of `runs.ac_response` on those characterisations,
with the pump code raised at the window's ends (bandwidth / peaking):

| Corner, lock vtune | at the trimmed code | two codes up | four codes up | at code 27 (ss: 28) |
|---|---|---|---|---|
| tt, 0.35 V (code 17) | 1.41 MHz / 1.03 dB | 1.57 / 0.99 | 1.72 / 1.00 | 2.13 / 1.30 |
| ss, 0.85 V (code 18) | 1.48 / 0.81 | 1.64 / 0.80 | 1.79 / 0.84 | 2.20 / 1.23 |
| ff, 0.35 V (code 17) | 0.95 / 1.48 | 1.06 / 1.38 | 1.18 / 1.30 | 1.52 / 1.13 |

So a code that follows Kvco at the lock point holds both bounds and the
peaking within the 5-bit range at every corner, with ff at 0.35 V needing
code 27 or more.

## Why the logic alone could not hold it

A code that follows Kvco needs Kvco at the predicted lock point. The preset
taps lie at 0.4 to 0.7 of VDD, so the trim can read the curve only between
0.48 and 0.84 V at tt, and at ff the curve falls off below 0.5 V. A fixed
table of gains (scale the code by a stored ratio at the window's ends) does
not serve every corner either: at 0.85 V ff needs almost no boost
(Kvco 92.6 against 92.0 at mid-window) while ss needs 1.5, and at 0.35 V ff
needs 2.3 where tt needs 1.6. The cause lies in the varactor's curve, so the
attempts below change the oscillator.

## Attempts: a varactor in two halves

The varactor is split into two halves on the same vtune, each AC coupled to
the tank, with their gates biased apart so that their C-V steps lie apart
and their sum is flatter. Every variant below was read by exploratory
transients of the oscillator alone at band 16, vtune 0.25 to 0.95 V in
0.05 V steps, tt, ss and ff (schematic netlist edited in a scratch copy;
not bench runs). The figures are Kvco at 0.35 and 0.85 V over the trim's
secant between 0.4 and 0.6 VDD, the ratio that sets the bandwidth at the
window's ends after trim (the bandwidth goes about as that ratio to the
power 0.94, so about 0.68 or more holds 1.5 MHz).

| Attempt | Halves (fingers a side), gate bias | tt 0.35 / 0.85 V | ss 0.35 / 0.85 V | ff 0.35 / 0.85 V |
|---|---|---|---|---|
| before | one varactor, 38, 0.875 vdd | 0.62 / 0.81 | 0.77 / 0.64 | 0.44 / 0.99 |
| 1 | 19 at vdd, 19 at 0.667 vdd | 0.80 / 0.75 | 0.92 / 0.64 | 0.70 / 0.86 |
| 1 | 19 at vdd, 19 at 0.6 vdd | 0.87 / 0.73 | 0.99 / 0.64 | 0.82 / 0.82 |
| 2 | 24 at vdd, 14 at 0.6 vdd (couplings equal) | 0.74 / 0.82 | 0.87 / 0.71 | 0.63 / 0.93 |
| 2 | 21 at vdd, 17 at 0.6 vdd | 0.82 / 0.77 | 0.95 / 0.67 | 0.71 / 0.87 |
| 2 | 22 at vdd, 16 at 0.6 vdd | 0.80 / 0.79 | 0.93 / 0.69 | 0.85 / 0.89 (a refined point) |
| 2 | 23 at vdd, 15 at 0.6 vdd | 0.78 / 0.81 | 0.92 / 0.71 | 0.72 / 0.91 |
| 2 | 22 at vdd, 16 at 0.633 vdd | 0.77 / 0.80 | 0.90 / 0.68 | 0.74 / 0.91 |
| 2 | 24 at vdd, 14 at 0.55 vdd | 0.79 / 0.85 | 0.91 / 0.75 | 0.65 / 0.93 |
| 2 | 23 at vdd, 15 at 0.55 vdd | 0.82 / 0.83 | 0.93 / 0.73 | 0.68 / 0.91 |

Attempt 1, equal halves: the low end rises at every corner, but at ss the
high end stays at 0.64. The curve's centre moves with the corner (about
0.575 V at ss, 0.625 V at tt and 0.725 V at ff for the single varactor),
half of it because the gate bias follows VDD; the upper half's gate already
sits at vdd, so it cannot be raised further for ss.

Attempt 2, unequal halves: more fingers on the upper half lift the high end
at ss and lower the low end at ff. 23 and 15 fingers balance the two at
about 0.71. Below 0.35 V at ff some points needed the finer time step
(the note on the ff time step), which reads about 2.5 MHz lower, so the ff
low-end figures carry a few hundredths of noise.

## Attempt 3: the split varactor in the cell

`cells/vco.sch` now holds the 23-and-15 split: the upper half's gates are
biased at vdd through the 42 kohm resistors, the lower half's at vbl,
0.6 vdd, from the same 100 kohm string that keeps vbank at 0.625 vdd; each
half's coupling capacitor keeps 35 fF a finger. The `vco` bench at tt
(`signoff sim signoff/kakariki.toml vco --corner tt`, schematic, before the
commit) reads 3.386 to 4.023 GHz, overlap 96.6 % and Kvco 86.3 MHz/V.

The window rows were estimated on the new characterisations at tt, ss and
ff (`signoff sim benches/characterise.toml characterise`), with the trim's
code taken as the nearest to its aim for the count difference between 0.4
and 0.6 VDD that the characterised band gives (an exploratory use of
`runs.ac_response`, not the model bench, whose cold start sets the code
through the logic):

| Corner | Band, code | Kvco at 0.35, 0.6, 0.85 V (MHz/V) | Bandwidth at 0.35, 0.6, 0.85 V (MHz) | Worst peaking (dB) |
|---|---|---|---|---|
| tt | 16, 21 | 64.1, 79.8, 66.7 | 1.76, 2.14, 1.83 | 1.07 |
| ss | 17, 22 | 71.1, 78.2, 56.9 | 1.90, 2.07, 1.58 | 1.45 (at the cold lock, 0.51 V) |
| ff | 17, 20 | 55.7, 76.5, 72.7 | 1.55, 2.11, 2.00 | 1.10 |

So the estimate holds every window row at every corner, with about 3 % of
margin at ff (0.35 V) and at ss (0.85 V); one code less at ff would read
about 1.48 MHz.

`signoff sim signoff/kakariki.toml model --corner ss` and `--corner ff` on
this cell (commit 838e459, schematics) read the same window figures through
the logic's own trim (ss: 1.90, 2.07, 1.58 MHz, peaking 1.36 dB, at lock
1.45 dB; ff: 1.55, 2.11, 2.00 MHz, 1.10 dB) and lower jitter (0.92 and
1.29 ps), but the settling row broke: settle_us read 36.0 us at both
corners against 10. The settling case starts low in a band (0.477 V at ss,
0.554 V at ff) and steps the ratio up by 0.25, 31.25 MHz; with Kvco about
78 MHz/V at mid-window and 57 MHz/V at 0.85 V the predicted vtune lands at
0.93 and 0.98 V, beyond 3/4 of VDD, so the sequencer recalibrates and the
loop opens for about 0.4 ms. The split had taken a fifth off the mid-window
Kvco, and the upper half of the window no longer holds a 0.25 step.

## Attempt 4: a larger split varactor and a smaller C3

Each half gets a third more fingers (30 and 20 a side, 100 in all), which
brings Kvco at mid-window back near 100 MHz/V, as the plan has it, so a
0.25 step fits between a low landing and 3/4 of VDD again. The larger
varactor puts more capacitance on vtune, so the lpf cell's C3 falls from
0.95 to 0.71 pF to keep the third pole near 4 MHz.

`signoff sim signoff/kakariki.toml model --corner C` at tt, ss and ff on this
cell (commit 92ac751, schematics, the prescaler from its extraction), the
window rows through the logic's own trim:

| Corner | Band, code at lock | Kvco at 0.35, 0.6, 0.85 V (MHz/V) | Bandwidth at 0.35, 0.6, 0.85 V (MHz) | Worst peaking in the window, at lock (dB) | settle_us |
|---|---|---|---|---|---|
| tt | 17, 16 | 81.7, 103.3, 87.8 | 1.73, 2.14, 1.84 | 0.94, 0.93 | 5.66 (writes 3 ns later) |
| ss | 18, 17 | 91.6, 101.8, 74.9 | 1.93, 2.12, 1.61 | 1.17, 1.21 | 6.48 (writes 5 ns later) |
| ff | 19, 16 | 71.1, 98.3, 96.6 | 1.59, 2.17, 2.13 | 1.08, 0.92 | 4.76 |

Every window row is met at every corner, the least bandwidth being 1.59 MHz
at ff with lock at 0.35 V. The bench's steps deck stopped before a write at
tt and ss, a solver stop that the note "Model: the steps deck stops before
a write" describes; the settling figures above come from the same decks run
with their writes moved by a few nanoseconds (exploratory runs of the decks
that the bench writes, read by the bench's own step_figures), which the
bench now does itself. Random jitter reads 1.11, 0.99 and 1.31 ps, and the
fractional spur -62.3, -63.3 and -61.4 dBc.
