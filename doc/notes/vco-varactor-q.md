# Low-Q varactor in the rf model

## What failed

A varactor drawn as one 60u device with ng=30 and L 0.5u gave far less tuning at band 31 than
at band 0 (26 fF against 51 fF differential over the window, exploratory transients at tt).
A small-signal AC analysis of the device at 4 GHz showed a quality factor of 2 to 5 across
the C-V curve.

## Cause

Two things in the rf model (rfmode=1) load the varactor. Every instance carries a gate
resistance of 40 Ohm (rgo) that does not divide by ng, and the non-quasi-static channel
resistance of a 0.5u channel near threshold is large. At 4 GHz the loss grows, so the
effective capacitance swing shrinks with frequency.

## Fix

The varactor is built from single-finger 2u devices multiplied with m, so the gate resistance
divides by m, with L 0.2u. The worst Q at 4 GHz across the C-V curve is then 31 (against 13 at
L 0.3u and 70 at L 0.13u), and the maximum to minimum capacitance ratio is 2.4. L 0.13u was
not taken because overlap capacitance leaves a ratio of only 1.8.
