# XSPICE bridges doubled the loop decks' time points

## What failed

A 6 ns slice of the whole transistor loop took 2,560 time points with the
modulator's d_cosim and its bridges in the deck, and 1,390 without them
(exploratory runs at tt with `rusage all`). Changing the maximum step from 5 to
20 ps or trtol did not change the count.

## Cause

ngspice reduces trtol to 1 whenever XSPICE devices are present ("Reducing trtol
to 1 for xspice 'A' devices"), so that event times are resolved finely. A
single adc_bridge on div was enough to trigger it.

## Fix

The loop, divider and stand-in decks set `.option xtrtol=7`, which restores
the usual trtol. The bridges in these decks only clock the modulator and latch
its ratio, whose timing needs no finer steps. The 6 ns slice now takes 1,390
points, and the transistor run of the `loop` bench about 4,700 s of CPU time per
simulated microsecond.
