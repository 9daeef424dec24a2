# Oscillator core starved of current

## What failed

The first cut of the oscillator used a 20u NMOS pair and a 40u PMOS pair (L 0.13u) on a
300-unit tail mirror. In the transient at tt (band 16, vtune 0.6 V) it drew 1.64 mA instead of
3 mA, the tail node sat at 24 mV and the tank rang at 6.4 GHz.

## Cause

At L 0.13u the thin-oxide devices carry far less current near threshold than we assumed. A
DC sweep at tt gave 13 uA/um for the PMOS and 21 uA/um for the NMOS at |Vgs| = 0.6 V. With
the PMOS, the NMOS and the tail stacked on 1.2 V, each pair gets about 0.5 V, so the small
pairs could not pass the tail current and the mirror fell into triode. The 6.4 GHz came from
the same wrong picture: the tank had only about 0.5 pF differential, not the 1.55 pF the
frequency plan needs.

## Fix

The pairs now run in moderate inversion: 400u PMOS (Vsg 0.48 V) and 120u NMOS (Vgs 0.54 V) at
about 1.4 mA a side, which leaves the tail 0.18 V at tt and 0.13 V at ss. Their capacitance,
roughly half of the tank, replaced most of the fixed cmim capacitor, which is now 350 fF.
The small-signal loop gain is 2.3 at ss in band 0, from an AC analysis of the schematic at its
operating point (exploratory ngspice run in the oscillator's scratch folder).

A side effect is that MOS capacitance sets a large share of the tank, so the band set moves
with the MOS corner as well as with the cmim corner.
