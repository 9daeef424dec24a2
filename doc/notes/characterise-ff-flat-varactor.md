# Band table at ff: the varactor is flat at the bottom of the window

## What failed

The second characterise run at ff refused its own tank fit with "the fitted frequency of band
0 does not rise with vtune". The fit required the cubic in vtune to rise everywhere from 0.2
to 1.0 V.

## Cause

At ff the varactor's C-V step sits higher in vtune, so the oscillator barely tunes at the
bottom of the span. Band 0 rose by only 3.2 MHz from 0.2 to 0.4 V and by 42 MHz from 0.4 to
1.0 V. The cubic follows that flat stretch with a dip of about 0.05 MHz near 0.2 V, a slope of
-0.7 to -1.1 MHz/V, against a worst fit error of 1.7 MHz.

## Fix

The fit now refuses a band only where its frequency falls by more than the fit's own worst
error, or ends lower than it starts. Reversed vtune points still fail, as does a cubic bent
so far by a steep C-V step that it dips by more than it misses. At ff the fitted Kvco of
band 16 is 25.7 MHz/V at 0.3 V and 90.6 MHz/V at 0.6 V (characterise bench, ff, schematic),
so the model's loop gain falls steeply below about 0.4 V at this corner.
