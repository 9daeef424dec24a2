# div32 stage 1 swing too small to clock stage 2

## What failed

With 1.36 kohm stage 1 loads (1u x 5u rppd) the divider passed at nominal input on every corner. With the input reduced to 70 % (0.32 V p-p a side) at ss it did not: stage 1 still divided, but its differential swing fell to 0.53 V p-p at 3.0 GHz and 0.47 V p-p at 4.5 GHz, and stage 2 stopped (exploratory transients of the schematic at ss).

## Cause

Stage 2 has no tail device, so its tail current comes from the stage 1 swing on the gates of its clocked tails. Below about 0.5 V p-p differential the stage 2 tails no longer switch hard enough to hold its latches.

## Fix

Stage 1 loads went to 1.9 kohm (1u x 7u). Under the same conditions the stage 1 swing became 0.71 and 0.66 V p-p and both stages divided. At 50 % input only ss at 4.2 GHz still fails. The larger loads move the stage 1 output common mode at tt from 0.98 to 0.90 V, which the stage 1 track pairs tolerate.
