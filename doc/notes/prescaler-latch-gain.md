# Latch regeneration gain

## What failed

A divide-by-2 made of two of the clocked-tail latches (load 640 ohm, hold pair 4u, track pair 6u) did not toggle. In the exploratory run build/dev/prescaler/x1/tb2.sp at tt and 4.5 GHz both outputs settled at the same level, 1.00 to 1.09 V, even when started from an unbalanced initial condition.

With the load raised to 800 ohm and the hold pair at 6u the full prescaler divided at tt and ff, but at ss (1.14 V, 125 C) it gave ratios of 2 and 3 at 3.0 and 4.2 GHz, and the divide-by-2 alone again settled at the balanced point (run.py and d2sweep.sh in the same folder).

## Cause

The hold pair must have a loop gain gm R well above one where the latch is balanced. At 0.23 mA a side a 6u device has gm/Id of only 7 at ss and 125 C (1.6 mS), and with the 870 ohm that the load has at ss the gain was about 1.4 before the output conductance. The clocked tails also deliver their peak current only near the clock peak, so the hold phase has less time at full gain than a tail source would give.

## Fix

The loads were raised to 3.5 squares (980 ohm) and the hold pair was made twice the track pair (10u against 5u). The divide-by-2 and the prescaler then count right at every corner from 2.0 to 5.5 GHz (sweep on the schematic netlist, build/dev/prescaler/sweep.txt).
