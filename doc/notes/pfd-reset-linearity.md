# PFD: width error on the late input

## What failed

The first cut of the pfd took its reset from an sg13g2_nand2_2 on the two Q outputs, with no added delay. The overlap was 334 ps at tt, but the width difference (up minus dn) did not follow the phase offset with a constant error. Against the offset seen at the pins, the error was +6.1 ps at zero, +14.6 ps at +100 ps, +16.9 ps at +1 ns and -1.3 ps at -1 ns. The gain near zero was about 1.1 and the error settled only beyond 100 ps, which is the kind of nonlinearity that folds modulator noise in a fractional-N loop.

Shown by benches/pfd.sp at tt on the schematic (signoff sim, first version of the cell).

## Cause

The flip-flop that fires last sees the reset gate switch while its Q is still rising. The NAND output falls at that moment, so its input presents a larger Miller load to the late Q, and the reset falls through mid-rail only 68 ps after the late Q rises through it, while that Q is still slewing. The late edge is delayed by up to 11 ps compared with an early one. With both inputs together, both Q outputs see the same load and the error is only the static offset.

## Fix

The reset is now an sg13g2_or2_1 on the Q_N outputs followed by an sg13g2_buf_1. The flip-flop drives Q_N from its own inverter, so Q and the output drivers see no switching gate. The buffer adds about 50 ps, so the reset falls 112 ps after the late Q (at +100 ps offset), when that Q has settled. This is the short added delay of the classic design, here set by linearity rather than by dead zone.

Exploratory ngspice runs with the bench's stimulus at tt on the schematic, before the driver pmos was trimmed (errors include the static offset of the bench):

| Reset path | Overlap (ps) | Width error over the seven offsets (ps) |
|---|---|---|
| nand2_2 on Q | 334 | -1.3 to 16.9 |
| nand2_1 on Q | 367 | 1.1 to 10.5 |
| inv_1 on Q, then or2_1 | 396 | 2.7 to 4.3 |
| or2_1 on Q_N | 301 | 1.2 to 6.7 |
| or2_1 on Q_N, then buf_1 (chosen) | 353 | 2.6 to 5.0 |
| or2_1 on Q_N, then dlygate4sd1_1 | 422 | 3.2 to 4.2 |

The chosen path costs 50 ps of overlap against the shortest one and cuts the spread from 5.5 ps to 2.3 ps. With the final cell, benches/pfd.sp gives lin_err_ps = 1.2 and overlap_ps = 349 at tt on the schematic.
