# Logic bench: the first reset was no edge in Verilator

## What failed

The first run of the logic testbench hung at 8 ns of simulated time. The
behavioural divider read P = 0 and S = 0 at its first edge, so its next edge
fell at the same instant and the divider process looped without advancing time.

## Cause

Verilator is two-state and starts every flop at 0. The testbench held rst_n low
from time 0, so rst_n never fell, and the div domain's reset synchronizer was
already at 0, so rst_div_n never fell either. Every reset in the design is
asynchronous on the falling edge, so the modulator and the div side of the ratio
handshake were never reset and held N = 0. In Icarus and in silicon the flops
start unknown and the same reset works.

## Fix

The testbench now starts with rst_n high and drops it at 1 ns, and the bench is
built with `--x-initial unique` and run with `+verilator+rand+reset+1`, so every
flop starts at 1 and the first reset is a real falling edge in each domain. The
plant also counts any divider period outside 24 to 35 cycles as a failed case
(`divider_ratios`) in place of looping on it.
