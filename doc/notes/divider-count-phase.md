# Divider counts misread at ff

## What failed

The `divider` bench reported 8 miscounted periods of 17 at ff (4.005 GHz), while
the divider's periods measured 30.00, 31.00, 32.03, 33.01, 25.99 and so on
oscillator periods, exactly the ratios loaded. Each wrong pair traded one count
between neighbouring periods (30 and 30 for 30 and 31).

## Cause

The count windows are moved half an oscillator period away from the edges that
the divider follows, by the median phase of the div edges against the
oscillator's. At ff the div edges sit within 3 ps of an oscillator edge, half
of them just before it and half just after, so their phases read near 0.01 and
near 0.99. With an even number of edges the median averaged the two middle
values to about 0.5, and the windows fell back onto the jittering edges.

## Fix

The phase is now averaged on the circle (the direction of the mean of
e^(j 2 pi phase)), which gives about 0.0 for that case. A test with an even
number of edges that straddle an oscillator edge fails with the median and
passes now. The ff record reads 0 miscounted periods.
