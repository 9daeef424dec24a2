# Varactor tuning bunched at the low end of the window

## What failed

With the varactor gates on the tank (sg13_lv_nmos, rfmode=1, source and drain on vtune),
nearly all the tuning happened below vtune 0.5 V. In band 0 at tt the gain fell from
203 MHz/V between 0.3 and 0.4 V to 139 MHz/V at 0.6 V and 16 MHz/V between 0.8 and 0.9 V
(exploratory transients of the schematic, band 0, vtune stepped from 0 to 1.2 V).

## Cause

The inversion-mode C-V step of the varactor sits at a gate voltage of about vtune + 0.37 V,
body effect included. The tank common mode is 0.75 V with about 0.5 V of swing on each side,
so above vtune 0.8 V the gate never reaches the step. The common mode cannot be raised
without taking headroom from the tail.

## Fix

The varactor gates are AC coupled through 1.35 pF cmim capacitors and biased at
vb = 0.875 vdd through 42 kOhm rppd resistors. The C-V step then follows vb instead of the
tank, and vb was chosen to centre it on vtune 0.6 V. In band 15 at tt the steepest part of
the curve now lies between 0.45 and 0.75 V (92 to 113 MHz/V), and the gain falls to 36 MHz/V
between 0.15 and 0.3 V (exploratory transients of the schematic). The oscillator bench on the
schematic at tt reports Kvco of 107 MHz/V at 0.6 V, and every band covers 48 to 70 MHz over
the window.

The bias string (vdd to vb to vbank to vss, 100 kOhm) also provides the off-state bias for
the band switches.

## Later: two halves

The single varactor's gain still fell to 0.44 to 0.64 of mid-window at vtune
0.35 or 0.85 V at some corner, which broke the bandwidth after trim at the
window's ends. The varactor is now two halves whose gates are biased at vdd
and 0.6 vdd; the note "Bandwidth after trim with lock at the window's ends"
keeps the attempts and figures.
