# Charge pump: trim code 1 read 16 % high

## What failed

With the DN sink mirrored from the trim current and UP following through the replica loop,
the cp bench on the schematic at tt gave i_code1_ua = 11.76, against 10.2 expected from the
code-16 reading of 162.7 uA.

## Cause

At code 1 the DN reference diode carries 2.5 uA and sits at Vgs 0.25 V, deep in weak inversion,
while the DN sink sits at Vds 0.6 V. In weak inversion the drain-induced threshold shift acts
exponentially on the current, so the mirror ratio grew with the drain voltage difference.

## Fix

The trim now sets UP, through a PMOS diode whose drift with drain voltage is several times
smaller, and the replica loop makes DN follow. The trim itself is a set of switched RUNIT
resistors (1, 2, 4, 8 and 16 in parallel) that load the 0.2 VDD follower, so the trim current
needs no further mirror stage. The cp bench on the schematic at tt now gives i_code1_ua 10.26,
i_up_ua 159.6 and i_code31_ua 304.5.
