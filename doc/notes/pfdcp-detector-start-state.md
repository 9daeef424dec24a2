# Detector and pump testbench: a pulse left set at the operating point

## What failed

In one mismatch sample at ss (seed 3, `signoff sim --samples 4`), the `pfdcp` search at
vcp 0.9 V read 15.9 fC of net up charge at zero offset and ended 3.3 ps short of zero
charge, so the run failed. Its last points put the zero near -152 ps, against 1 to 27 ps
in the same sample at 0.3 and 0.6 V and at the corner without mismatch.

## Cause

At the operating point the detector's dn flip-flop came up set. dn stayed high until the
first reference edge at 1 ns reset it, and the pump drew about 120 fC out of the filter.
That pulled vcp from 0.9 V to about 0.8 V. In the measured cycle vcp was still near
0.84 V and the pump's dummy node was still 120 mV away from it, so the run measured a
pump in recovery rather than one held at 0.9 V. Which state a flip-flop takes at the
operating point depends on the sample, and the samples at the other vcp and the runs
without mismatch started with both outputs low.

## Fix

The bench holds the pump's en low through the first edge pair and raises it at 3 ns,
through a kit buffer, before the measured cycle. The pump keeps its bias while disabled,
so enabling it is immediate. The same sample, rerun by hand with the signoff header and
netlist of seed 3, now reads -17.9, -12.3 and 17.7 ps at vcp 0.3, 0.6 and 0.9 V with
residuals under 0.6 ps.
