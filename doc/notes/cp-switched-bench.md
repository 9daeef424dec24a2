# Charge pump testbench: one-sided pulse trains misread the pump

## What failed

The first switched test sent ten up-only, then ten dn-only 1 ns pulses at 125 MHz into the
filter stand-in and integrated the output current over each train. At tt (signoff sim, cp
bench, schematic) it reported 120 to 152 fC an up pulse and 125 to 162 fC a dn pulse, about
30 % apart at the window ends, while the held currents matched within 0.5 %.

## Cause

A one-sided train puts 20 uA of average current through R1, which lifts vcp about 0.3 V above
the C1 node, and each pulse adds about 190 mV of ripple on C2. At a starting point of 0.9 V the
UP source ran out of headroom, at 0.3 V the DN sink did. The integration windows also ended
before the ripple had settled, so displacement charge of the pump's own output capacitance
entered the sums.

## Fix

The bench now runs two settled pulse patterns at each starting point and integrates over eight
whole cycles after three settling cycles:

- up and dn alternating 4 ns apart, which keeps the average current at zero (sw_mismatch_pct),
- up and dn coinciding, as in lock (lock_offset_ps, the net charge divided by the pump current).

The bench also drives the lpf cell now instead of ideal parts. At tt the alternating pattern
still differs by 5.4 % at 0.3 V and 4.3 % at 0.9 V. That part is the C2 ripple taking the
sources out of saturation, a property of the filter and the tuning window rather than of the
pump, and it is 0.4 % at 0.6 V.
