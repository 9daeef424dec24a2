# Race-through at a slow sine clock

## What failed

With 67 % of the nominal clock amplitude (0.15 V instead of 0.225 V per side, open circuit), the prescaler miscounted at ss at 3.0 GHz with an 8u hold pair against a 6u track pair. A 10u hold pair passed at 3.0 GHz but failed at 2.0 GHz. With the 8u hold pair, 6u clock devices instead of 5u at the same reference failed at both frequencies, while a 12u hold pair with 5u clock devices passed both. Exploratory runs margin.py and one.py in build/dev/prescaler/x1.

## Cause

The tails have no current source. Each clock device is biased at the reference gate voltage and the AC-coupled sine moves it about that point, so near the crossing of a slow sine both the track and the hold tails of every latch conduct. Master and slave are then transparent together for a while, and data from FF2 can reach FF1's output in the same clock period. More rest overdrive, a smaller clock or a lower frequency lengthens that overlap, which is why adding current made it worse.

## Fix

The hold pair is twice as wide as the track pair, so while both tails conduct the latch keeps its state. The rest current density of the clock devices was also lowered from about 40 to 20 uA/um over the following steps (unit fingers of 0.5u at 10 uA), which makes the clock switch the tails more nearly class B. On the schematic netlist the prescaler now counts right at 3.0 GHz with 67 % drive at tt, ss and ff (build/dev/prescaler/sweep.txt).
