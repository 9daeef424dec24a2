# Detector and pump testbench: net charge read wrong with long time steps

## What failed

The `pfdcp` bench finds the static phase error as the offset at which the pump's net
charge over one reference cycle is zero. A pump current of 160 uA turns every 0.16 fC
of charge error into 1 ps of phase, so the charge must be right to a small fraction of
a femtocoulomb while each up and dn pulse carries about 50 fC.

The same cycle (tt, schematic, zero source offset, first-cut deck) read these net
charges with the default trtol of 7:

| Maximum step | Net charge (fC) | CPU time of a 14 ns run (s) |
|---|---|---|
| 2 ps | -11.94 | 61 |
| 5 ps | -11.96 | 25 |
| 10 ps | -12.00 | 13 |
| 20 ps | -12.25 | 7 |
| 50 ps | -14.00 | 12 |

At 50 ps the error was 2 fC, about 13 ps of phase, and at 20 ps it was 0.3 fC.

## Cause

The charge is decided at the switch edges, where the up and dn currents nearly cancel
and the remainder flows for a few tens of picoseconds. With trtol at 7 the truncation
error control accepts steps that are too long for that remainder, and between the edges
nothing forces short steps.

## Fix

The bench runs with a 20 ps maximum step and trtol=1. The steps shorten at every switch
edge and stay long in the quiet part of the cycle. On the later deck, at the
zero-charge offset at vcp 0.6 V, this reads 0.06 fC against 0.11 fC with 2 ps steps,
in 730 time points instead of 6,572 (exploratory runs at tt on the schematic). The
remaining 0.05 fC is 0.3 ps of phase.
