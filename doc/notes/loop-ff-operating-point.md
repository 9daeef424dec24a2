# Operating point of the transistor loop

## What failed

The `loop` bench's transistor deck found no operating point at ff: dynamic and
true gmin stepping and source stepping failed, and the transient operating
point stopped with "timestep too small ... trouble with node xsynth.vtune". tt
and ss solved. With `.option rshunt=1e12` ff solved and tt failed instead, and
1 Tohm resistors on vcp and vtune alone did not help ff.

## Cause

With the pump disabled and the preset off, vcp and vtune connect only to
capacitors, to off switches and to the varactors' channels, and their preset
values come from `.ic`. At -40 °C the leakage gives the matrix no usable DC path
to them. The whole deck also holds CML latches, TSPC nodes and the bias's
start-up, so it has several operating points, and which one the solver reaches
depends on small changes in the matrix.

## Fix

The loop decks set `.option rshunt=1e10`. In exploratory operating points of
the transistor deck at tt, ss and ff it solved at all three, by dynamic gmin
stepping or source stepping. 10 Gohm on the 90 pF filter is a 0.9 s time
constant, and at vtune it draws 60 pA, which the pump covers with a static phase
error of a few femtoseconds.

Starting the deck from a supply ramp, which makes the operating point trivial,
was tried first and dropped: the oscillator's varactor bias settles through
42 kohm and 1.35 pF, so its frequency was still 30 to 68 MHz off at ss and ff
when the pump was enabled.
