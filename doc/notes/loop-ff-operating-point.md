# Operating point of the transistor loop at ff

## What failed

The `loop` bench's transistor deck found no operating point at ff: dynamic and
true gmin stepping and source stepping all failed, and the transient operating
point stopped with "timestep too small ... trouble with node xsynth.vtune".
tt and ss solved.

## Cause

With the pump disabled and the preset off, vcp and vtune connect only to
capacitors, to the off pump and preset switches and to the varactors' channels.
Their preset values come from `.ic`, and at -40 °C the leakage is too small to
give the matrix a usable DC path to them.

## Fix

The loop decks set `.option rshunt=1e12`. A 1 Tohm shunt on the 90 pF filter is a
90 s time constant, far beyond any run, and the operating point at ff now
solves by dynamic gmin stepping.
