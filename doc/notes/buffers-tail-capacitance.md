# vcobuf: tail capacitance made the swing follow the tank

## What failed

The first vcobuf used a tail mirror of 150 units of w=2u l=0.5u (300 um of drain). Its output swing followed the tank amplitude instead of limiting. In the buffers testbench at tt (schematic netlist, 3.6 GHz) the single-ended swing was 0.459 V p-p for a 0.3 V tank and 0.586 V p-p for a 0.5 V tank, against 0.45 V intended, and the 20-80 % rise time was 50.6 ps.

## Cause

The common source node moves at twice the oscillator frequency, by about 0.1 V, as the pair switches. With roughly 300 fF of tail drain and overlap capacitance, the charging current at 7 to 9 GHz is of the order of a milliampere and adds to the tail current on every half cycle, so the stage no longer limits.

Two diagnostic runs on a scratch copy of the netlist confirmed it. With an ideal 1.45 mA current source as the tail, the swing was 0.414 and 0.435 V p-p for the two amplitudes. Adding 300 fF from the tail node to ground restored the original behaviour (0.479 and 0.587 V p-p).

## Fix

The mirror unit was reduced to w=0.5u l=0.5u, which keeps the diode at 0.25 um2 for a current match of about 6 % (one sigma). The tail is 160 units (80 um of drain). The same unit is used in outbuf.

| tank amplitude | swing before | swing after | rise before | rise after |
|---|---|---|---|---|
| 0.3 V | 0.459 V | 0.441 V | 50.6 ps | 46.8 ps |
| 0.5 V | 0.586 V | 0.523 V | 47.2 ps | 38.2 ps |

Figures are from the buffers testbench at tt, 3.6 GHz, on the schematic netlist. Part of the amplitude dependence remains, from the source capacitance of the pair and the residual tail drain. A smaller diode would shrink the tail further, at the cost of mirror matching.
