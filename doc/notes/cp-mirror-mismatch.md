# Charge pump: plain mirrors cannot hold up/down matching

## What failed

The first cut mirrored the UP source from a PMOS diode and the DN sink from an NMOS diode of
the same length. Exploratory DC sweeps of kit devices (ngspice, tt and ss, mirror output swept
against its diode at 160 uA, not kept in the repository) showed the DN copy moving by far more
than the 5 % the pump is allowed over vcp 0.3 to 0.9 V:

| mirror at 160 uA | output at 0.3 V | output at 0.9 V |
|---|---|---|
| NMOS 40u/2u, ss | 0.956 | 1.075 |
| NMOS 80u/4u, ss | 0.967 | 1.064 |
| PMOS 160u/1u, ss | 1.019 | 0.964 |

Up and down therefore split by about 11 % at the top of the window at ss.

## Cause

The thin-oxide NMOS has a strong drain-induced threshold shift even at L 4u, and the sink sits
at Vds = vcp while its diode sits at its own Vgs. The 1.14 V supply leaves no room for cascodes:
the UP source has 0.24 V at vcp 0.9 V and the DN sink 0.3 V at vcp 0.3 V.

## Fix

The pump now has a quarter-size replica branch (UP source, two always-on switches, DN sink)
whose midpoint rep is held at vcp by a rail-to-rail amplifier acting on the DN gate. The main DN
sink gets the same gate voltage through 50k and 1.35 pF, so it carries the UP current at
whatever vcp is. UP is set by the trim and stays the reference, because the PMOS mirror drifts
least. The cp bench on the schematic gives mismatch_pct 0.10 at tt and 0.41 at ss
(signoff sim, cp bench, worst of vcp 0.3, 0.6 and 0.9 V at code 16).
