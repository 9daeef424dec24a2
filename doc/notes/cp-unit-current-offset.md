# Charge pump: unit current 4 % low

## What failed

The first 0.2 VDD follower held its resistor at 0.2298 V instead of 0.2390 V (exploratory DC
run of the schematic at tt), so every pump current came out 4 % low.

## Cause

The amplifier had L 0.5u pairs and 2u/1u mirror loads. Its diode side sat at 0.37 V and its
output at 0.56 V, and with the low gain of the short pair the Vds difference of the loads
showed up as 9 mV of input offset.

## Fix

The pair is L 1u and the loads are 1u/2u, whose Vgs of about 0.49 V is close to the output
level, and the follower is wide enough to keep that output low. The offset is 1 mV at tt and
2 mV at ss. With the later switched-resistor trim the follower node stays within 2.5 % of
0.2 VDD from code 1 to 31 at every corner.
