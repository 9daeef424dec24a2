# Split fingers in the drawn diode stack

## What failed

The first drawn prescaler passed DRC, but netgen found 47 nmos in the layout against 44 in the schematic, and three nets of the layout with one source or drain each, at the bottom edge of MB1, MB2 and MB3 (`signoff run signoff/prescaler.toml --only drc,lvs`).

## Cause

The kit's nmos PCell contacts each source and drain stripe but joins none of them in Metal1. In the stack, each device's drain bar covered its drain stripes only, and the device above reached down to it with its source stripes. The leftmost source stripe of an odd-finger device lies outside the span of the drain stripes below it, so that finger's source was left on its own net and Magic extracted it as a separate device.

## Fix

Each drain bar in the stack now runs over the whole active width, as in the clocked tails, so every source stripe of the device above lands on it. LVS then matched with the same DRC result.

The first try also failed DRC at the mc inverter (NW.d, NW.b1, NBL.d), because the ntap1's own NWell stopped 0.04 um short of the pmos NWell. The tap was moved 0.1 um so that the two wells merge.
