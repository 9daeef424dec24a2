# Charge pump: replica loop rang at high codes

## What failed

In the first replica loop the amplifier drove the UP gate directly, with a 1.35 pF capacitor
on that node as the only compensation. A 20 mV step on vcp (exploratory transient on the
schematic at tt, pump idle) left rep - vcp ringing at about 100 MHz for more than 300 ns at
codes 16 and 31. In the switched cp bench the UP gate oscillated visibly between pulses.

## Cause

The replica midpoint sits between two current sources, so the replica stage alone has a gain
of about 40 and its own pole at tens of MHz. With a 200 uS amplifier on a few pF, the loop
crossed over near that second pole. The gain and the pole both scale with the trim code, so
no single node capacitance fixed every code.

## Fix

The loop is compensated like a two-stage amplifier:

- the replica amplifier runs on 2.5 uA tails (about 40 uS),
- a 1.9 pF Miller capacitor with a 10k nulling resistor joins the amplifier output (nbf) to rep,
  which puts the crossing near 3 MHz and the zero in the left half plane from code 4 up,
- the main DN gate hangs off nbf through 50k with 1.35 pF, so it sees neither the loop's
  activity nor the vcp ripple (±1 mV on nbias against ±12 mV on nbf in the switched bench).

The same 20 mV step now settles in 100 to 300 ns without ringing at codes 1, 4, 16 and 31,
at tt and at ss (exploratory transients on the schematic).
