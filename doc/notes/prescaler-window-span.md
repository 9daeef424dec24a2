# mc window search too narrow for divide by 5

## What failed

On the extracted prescaler at tt, the prescaler bench stopped with "mc switched at -1000 ps did not give 'early'". With mc falling (divide by 5 to divide by 4), a switch 1000 ps ahead of the reference edge of out reached mc at -922 ps and still changed the cycle starting at that edge (`signoff sim signoff/prescaler.toml prescaler --corner tt`, extracted).

## Cause

The search probed 4.5 input periods (1000 ps at 4.5 GHz) either side of the edge. The window of mc arrival times that changes the cycle starting at the edge is one output period of the old modulus wide, and it ends after the edge at the late bound. For divide by 5 at 4.5 GHz it spans 1111 ps, so with the late bound at +176 ps the early bound lay near -935 ps, beyond the probe.

The late probe had the opposite hazard. For divide by 4, 4.5 input periods after the edge lie past the end of the next cycle's window whenever the late bound is shorter than half an input period plus the delay of the mc driver (about 190 ps in all). The change then lands two cycles after the edge, and the search reads it as an error.

## Fix

The probes now follow the old modulus (window_probes in kakariki/prescaler.py). The early probe lies one old output period and one input period ahead of the edge. The late probe lies half an input period short of one old output period after it. Each bound takes eight bisections instead of seven, which keeps the last step between 3 and 6 ps over the wider span. tests/test_prescaler.py checks both probes on a behavioural prescaler that takes each cycle's modulus at a set point in the cycle, for both directions and for decision points from 0.5 to 3 input periods.
