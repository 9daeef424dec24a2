# vcobuf swing under the real dividers' load

## What failed

With the prescaler (and its converter) and div32 in place of the stand-in gate
loads, vcobuf's single-ended swing fell from 0.44 V to 0.30 V p-p at 4.4 GHz with
a 0.3 V tank amplitude (`buffers` bench, tt, schematic). The prescaler counts
right down to about 67 % of its nominal 0.45 V drive, so this left no margin.

## Cause

The stand-in load was two 4u gates and 20 fF a side. The prescaler's clock
input alone is about 102 fF a side, because its clock reaches the tail
transistors through 490 fF coupling capacitors, and div32 adds about 16 fF. With
the 290 ohm loads the output pole fell to about 3.7 GHz.

## Fix

- Load resistors of 180 ohm, 6u wide, keep the pole near 6 GHz with the real load.
- The tail is 3 mA (300 units) so that the swing at low frequency stays above 0.5 V.
- The pair is 32u and the coupling capacitors 150 fF, so a 0.3 V tank swing
  still switches the tail fully.

The `buffers` bench now loads vcobuf with the prescaler, the converter and div32.
At tt its worst swing is 0.425 V p-p (4.4 GHz, 0.3 V tank), at 2.93 mA. Each input
now loads the tank with 45 fF, up from 25 fF.
