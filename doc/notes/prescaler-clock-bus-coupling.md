# Coupling between the clock buses

## What failed

In the first extraction of the drawn prescaler, ckp and ckn each carried about 58 fF of wiring, of which 22.6 fF was coupling between them. The two buses ran 0.5 um wide and 0.4 um apart along the whole 186 um row of latches. The schematic had assumed 10 fF a side.

## Cause

Coupling between the two sides of a differential clock loads it twice over, because the two ends swing in opposite directions. With the 490 fF coupling capacitors that would have taken several percent more of the clock amplitude away from the tails, where the clock has the least margin at ss.

## Fix

The buses are now 0.3 um wide and 1.3 um apart, with the coupling capacitors and the bias resistors moved down by 1.5 um to make room. The next extraction gave 43.8 fF on ckp, 45.2 fF on ckn and 8.3 fF between them (`signoff run signoff/prescaler.toml --only drc,lvs,pex`).
