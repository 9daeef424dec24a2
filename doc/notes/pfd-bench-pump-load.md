# PFD testbench: outputs loaded by stand-in gates

## What failed

benches/pfd.sp loaded up, upb, dn and dnb with one 2u gate and 10 fF each, while the
pump's switches are 16u and 24u wide. The overlap and linearity that it printed could
therefore read better than the detector achieves in the loop.

## Cause

The bench held only refbuf and pfd, so each output carried a guess at one switch gate
instead of the pump itself.

## Fix

The bench now drives the real cp cell with its bias, at code 16 and enabled, into the
lpf cell started at 0.6 V. The pump's switches are driven by its own enable gates
(2u and 4u inputs), so the detector sees those gates and 10 fF of wire on each output.
At tt on the schematic (`signoff sim`, `pfd` bench) the figures moved little:

| Figure | 2u stand-ins | Real pump |
|---|---|---|
| overlap_ps | 348.6 | 349.3 |
| lin_err_ps | 1.20 | 1.29 |
| dw_0_ps | 3.74 | 6.81 |
| skew_ps (complements) | 5.26 | 1.22 |
| i_pfd_ma | 0.076 | 0.079 |

The `pfdcp` bench drives the same pump from the same detector into the filter, so the
static phase error is judged with this load too.
