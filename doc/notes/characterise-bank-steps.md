# Band table: the bank's steps are not exactly additive

## What failed

The model's band table comes from a fit of the tank to the oscillator deck of the loop bench
(five bands at five vtune points, frequency read from 10 to 20 ns). With the tank's
capacitance linear in the band code and a cubic in vtune, the worst error over the fitted
points was 5.3 MHz at tt, about a quarter of a band step (characterise bench, tt, schematic).

## Cause

The capacitance that the bank takes away is not exactly the band code times one unit. At tt
the steps average 16.46 fF up to band 8, 16.42 fF up to band 16 and 16.19 fF over all 31, and
bands 8 and 16 together remove 2.6 fF less than the sum of the two alone. The shortfall is the
same within 0.3 fF at vtune 0.2, 0.6 and 1.0 V, so it lies in the bank or the rest of the
tank and not in the varactor. We did not trace it to one device. Part of it can be the
reading itself: in a 150 ns run at ss (an earlier netlist of the core) band 16 drifted by
3 MHz and band 0 by 1.3 MHz after the 10 to 20 ns window, so every band carries its own
start-up offset of that order.

## Fix

The fit has a term in the square of the band code, which lets the steps shrink towards the
top band. At tt the worst error over the fitted points fell from 5.3 to 2.5 MHz. Band 13,
which no fitted band resembles (bits 0, 2 and 3), is simulated as a check, and its worst
error is printed as band_check_error_mhz. It reads 2.2 MHz at tt, where the linear fit gave
0.5 MHz, so the square term helps the fitted bands more than the others. A band table better
than about 2 MHz needs either more bands, whose CPU time the bench does not have, or an
oscillator reading free of the start-up offset.

Against 17 vtune points of band 16 at tt (0.2 to 1.0 V in 50 mV steps), the cubic in vtune
stays within 0.35 MHz, and its Kvco within 7 % from 0.35 to 0.9 V (100.1 MHz/V simulated
against 98.2 from the fit at 0.6 V).
