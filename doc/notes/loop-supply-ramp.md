# Operating point of the transistor loop, again

## What failed

With `.option rshunt=1e12`, which had let the transistor deck solve at ff,
the same deck found no operating point at tt: gmin and source stepping failed
and the transient operating point stopped at "timestep too small". Without the
shunts tt and ss solved and ff did not.

## Cause

The whole deck holds CML latches, TSPC nodes, the bias's start-up and a
cross-coupled tank, so it has several operating points, and which one the
solver reaches depended on small changes in the matrix.

## Fix

The deck's supplies ramp from zero over 2 ns, so the operating point is the
trivial one with every supply at 0 V, and the circuit powers up in the
transient as the chip does. A noiseless simulation then leaves the tank at its
balance point, so a 0.1 pC current pulse across the tank at 15 ns stands in for
the noise that starts a real oscillator. In exploratory runs of the deck the
operating point solved at tt, ss and ff by dynamic gmin stepping, the
oscillator ran at full amplitude by 24 ns and the divider's edges were regular
by 30 ns, so the pump stays off until 40 ns.
