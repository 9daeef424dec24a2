# vref at mid-swing starves the gate latch

## What failed

After vref was moved to the middle of the latch swing (0.93 V at tt, 0.84 V at ss), the prescaler divided by 3 instead of 4 or 5 at ss at 2.0 and 3.0 GHz with 67 % clock drive, where it had passed with vref about 0.1 V higher. Exploratory run margin.py in build/dev/prescaler/x1 (file m3.txt), with the sizes of that time (3u clock fingers, 10u hold pair).

## Cause

When both gate inputs are low, the reference device alone carries the track current, so vref sets the common node of the gate latch. With vref at mid-swing that node fell to 0.11 V at ss (0.14 V with the higher vref), which left the clocked tail below it in triode and the master of FF1 too slow to resolve within a half period at the reduced drive.

## Fix

vref is set 0.19 V below vdd (7.9 kohm at 20 uA), above the middle of the 0.6 V swing. The margin to a high input is then about 0.2 V and to a low input about 0.4 V at tt. With only this change the same sizes pass at ss at 2.0 and 3.0 GHz with 67 % drive (one.py in the same folder). The final sizes pass with either vref, so the higher one is kept as margin.
