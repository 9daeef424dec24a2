# Oscillator reading at ff: lost time step at the bottom of band 0

## What failed

The first characterise run at ff stopped in its first oscillator deck (band 0, vtune 0.2 V,
the loop bench's deck with its 5 ps maximum step). ngspice reported "Timestep too small" at
13.6 ns on the internal node of xvco.xc2, the cmim capacitor that couples outp to the
varactor gate. By then ln swung from 0.37 to 1.47 V on a 1.26 V supply.

## Cause

The deck is sound and the failure is numerical. The same deck goes through with a 4 ps
maximum step (16 s of CPU), and with gear integration at 5 ps (exploratory runs in a copy of
the failed deck). We did not look further into the capacitor's model at that swing.

## Fix

The characterisation keeps the loop bench's reading, and reruns a point that fails with a lost
time step once with a 4 ps maximum step. Each point rerun this way is listed in the
parameters as band_refined and counted in the printed figure band_refined_points, so the
bench shows when it happens. The loop bench's own fit of the oscillator (vtune 0.3 to 0.9 V,
the chosen band) has no such rerun.
