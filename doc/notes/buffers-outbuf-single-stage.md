# outbuf: a single 4 mA stage gave edges hardly sharper than a sine

## What failed

The first outbuf was one CML stage (pair w=40u, 4 mA, 100 ohm loads) driven from the tank through 216 fF coupling capacitors. In an exploratory ngspice run of the schematic-level netlist at tt (3.75 GHz, 0.3 V tank amplitude, serializer_input load) its 20-80 % differential rise time was 49 ps. A pure sine at that frequency has 54.6 ps. The large pair also loaded each side of the tank with 53 fF.

## Cause

The tank swing that reaches the gates (about 0.21 V per side) is too small to switch a 4 mA pair quickly. The stage stays close to linear over most of the cycle, and its output keeps the shape of its input.

## Fix

A predriver was added: a 1.2 mA pair (w=12u) with 370 ohm loads, DC-coupled to a 4 mA driver (w=32u) with 105 ohm loads. The predriver limits first, and only its small pair loads the tank.

| design | rise time | input capacitance per side | current |
|---|---|---|---|
| single stage | 49 ps | 53 fF | 3.7 mA |
| predriver and driver | 42 ps | 21 fF | 5.1 mA |

The first row is from the exploratory run above. The second is from the buffers testbench at tt, 3.6 GHz, 0.3 V tank amplitude, schematic netlist (large-signal input capacitance). The rise times are 18 % and 15 % of the period at which each was measured, so the edges gained little. The main gain is the lighter tank load and a second stage between the serializer and the tank.
