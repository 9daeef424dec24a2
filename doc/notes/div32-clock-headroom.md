# div32 clock pair without headroom

## What failed

The first cut of the div32 latches stacked three devices under the rppd loads: a tail mirrored from ib (40 units of 2u/0.5u, 400 uA), a clock pair driven straight from the input, and 2u track and hold pairs. It never divided. In exploratory transients of that schematic at tt, with the testbench's source (0.45 V p-p a side at vdd - 0.23 V through 300 ohm) at 1.0, 3.0 and 4.5 GHz, the stage 1 outputs stayed within 0.2 mV of each other. A full logic state forced with .ic on both latches collapsed to 50 mV within the first half cycle.

## Cause

The clock gates sit at the vcobuf common mode of 0.97 V. The track pair needed 0.71 V of gate-source voltage at 86 uA/um, because the threshold of sg13_lv_nmos is close to 0.45 V before body effect. That left the shared source at 0.30 V and the tail node at 0.19 V (operating point). The clock pair had 0.11 V across it, and at the bottom of the clock swing its off side still saw 0.56 V of gate-source voltage, so it never turned off. Track and hold pairs conducted together and the latch had no gain.

## Fix

The tail device was removed. Each clock transistor is now the tail of its own pair and goes straight to vss. The clock reaches its gate through a cap_cmim (96 fF in stage 1, 54 fF in stage 2), and a 10.5 kohm rppd biases the gate from the ib diode, so the current at rest is still a multiple of the 10 uA reference (106 uA per clocked tail in stage 1 at tt). The clock gates now swing around 0.62 V, the off side does turn off, and the pair sources sit at 0.44 V (operating point, schematic, tt).
