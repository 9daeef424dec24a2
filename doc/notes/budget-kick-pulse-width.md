# Oscillator kicks of zero width

## What failed

The first impulse-sensitivity run at tt (band 16, vtune 0.557 V) put 24 charge
kicks of 15 fC on the tank through a `pulse` current source with 2 ps edges and
a width of 0. The first kick, near the crest of the cycle, read a phase step of
-0.2 rad, twenty times the others. The oscillator's period also changed after
it and stayed changed.

## Cause

ngspice reads a pulse width of 0 as the whole period. The source therefore
stepped to 7.5 mA at the first kick and stayed there, and every later "kick" was
a 2 ps dip in a constant differential current. A short deck of the same source
into 1 ohm confirmed it: three pulses carried 297 ps·A where 6 ps·A was meant.

## Fix

The kick now has a flat top of 0.1 ps and its current is the charge over the
edge plus the top (the same deck then carried 6.3 ps·A). The rerun gives a
smooth sensitivity over the cycle, peaking near 0.96 mrad/fC, and a tail
pushing of -55 kHz/uA.
