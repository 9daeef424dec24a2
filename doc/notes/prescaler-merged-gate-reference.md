# Merged-gate reference at a CML high level

## What failed

The first prescaler netlist never divided. In the exploratory ngspice run of the whole prescaler at tt (4.5 GHz sine through 300 ohm, mc low, netlist and deck build/dev/prescaler/x1/pre.sp and tb.sp) the outputs stayed within 0.1 V of each other and no output edge was counted.

## Cause

The NOR of FF1 and the AND of FF3 are folded into the master latches as two parallel inputs against one device on vref. vref came from a 0.5u mirror device at 10 uA into 1.1 kohm, so it sat at 1.186 V, level with a CML high (about 1.16 V). The reference device then tied with any high input, and the gate had no decision to hand on.

## Fix

vref is now taken from two unit fingers (20 uA) into 7.9 kohm (rppd 0.5u x 15u), 0.19 V below vdd. On the schematic netlist this puts vref at 1.01 V at tt, 0.94 V at ss and 1.09 V at ff, between the latch levels of 0.63 and 1.22 V (tt). Why vref was not placed at mid-swing is in the note on vref headroom.
