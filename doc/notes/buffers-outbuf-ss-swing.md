# outbuf swing at the slow corner

## What failed

outbuf gave 0.363 V of differential peak swing into the serializer's clock input
at ss (`buffers` bench, schematic), against its 0.4 V design target ("kakariki-synth
architecture", Analog blocks), while tt
gave 0.404 V.

## Cause

The predriver's 0.45 V swing did not switch the 32u driver pair fully once the
slow corner had raised its threshold, and the 4 mA tail left no margin.

## Fix

The predriver loads went from 370 to 450 ohm (0.55 V swing at 1.2 mA), and the
driver tail from 430 to 490 units (4.5 mA). The `buffers` bench now gives 0.471,
0.407 and 0.458 V at tt, ss and ff, at 5.7, 4.8 and 6.1 mA.
