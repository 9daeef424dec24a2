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

## Still open

No attempt at a fix has been made yet. What would hold the row:

- the sequencer scaling icode on each accepted write by the ratio of the
  band's Kvco at the predicted vtune to that at the calibration point, from a
  table the trim fills (the logic already predicts vtune on every write);
- or a varactor with a flatter C-V slope over 0.3 to 0.9 V (two MOS
  capacitors with their steps offset), at the cost of Kvco at mid-window.
