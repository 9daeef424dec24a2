# Calibration preset: a 20 uA ladder settles in 7 us, not a few

## What failed

With the ladder at the intended 20 uA and three transmission gates in series, the vpreset bench
on the schematic gives settle_us 7.2 at tt, 8.3 at ss and 6.2 at ff (88 pF, from either rail to
within 5 mV, worst tap). Through the lpf cell, at vtune, it is 12.3 us at tt. The design
intent asked for a few microseconds.

## Cause

A 60k ladder has a Thevenin resistance of 12.6k to 15k at the taps, and the gates add 2.6k
(exploratory DC run at tt). With 88 pF that is a 1.5 us time constant, and 5 mV out of a 0.6 V
step takes 4.8 time constants. Through the filter, R1 adds another 16k in front of C1. Widening
the gates (8u and 16u) only gained 0.4 us.

## Status

Not fixed. Settling within 3 us into 88 pF would need a ladder of about 65 uA, and it would
still take about 10 us through R1. The ladder was kept at 20 uA and the figure is left for the
calibration sequence to absorb. The off leakage is unaffected: the output gate is reverse
biased when off, and leak_na is 0.008 at tt and 1.3 at ss.
