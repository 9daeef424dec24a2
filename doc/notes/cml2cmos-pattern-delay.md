# cml2cmos: delay that followed the modulus pattern

## What failed

The `divider` bench's pattern run holds the ratio at 28 and then alternates S
between 0 and 3 (ratios 28 and 31). With the AC-coupled converter the delay from
the prescaler's clock edge to div moved with the two ratios before each edge:

| History (last two ratios) | Edges | div, ps past a clock edge | converter out, ps past a clock edge |
|---|---|---|---|
| 28, 28 | 9 | 38.6 | 140.2 |
| 28, 31 | 7 | 29.7 | 134.5 |
| 31, 28 | 6 | 34.2 | 138.1 |

That is a spread of 8.72 ps at div and 5.56 ps at the converter's output, against
a floor of 0.40 ps between alternate edges of the steady part (`divider` bench at
tt, schematic, with the 2u by 0.5u reference diode already in place). Every
period still counted right.

## Cause

The converter coupled the CML stage's xn through 150 fF into an inverter biased
at its trip point by a 60 kohm feedback resistor, an 11 ns time constant, about
one and a half divider periods. A divide-by-5 cycle is not high for half its
length as a divide-by-4 cycle is, so the mean of xn, and with it the bias of the
inverter's input, follows the share of divide-by-5 cycles in the last few
periods. The bias sets where on the coupled edge the inverter trips and how
steep its output edge is. The counters'
clock-to-div delay moved by another 3 ps with it, which is why div spreads more
than the converter's own output.

## Fix

The converter is now DC-coupled. The input pair (4u devices as before, so the
prescaler sees about the same gate load) steers a 0.30 mA tail into two PMOS diodes. One
side is copied onto x by a PMOS, the other through an NMOS mirror that pulls x
down, so x swings from rail to rail and every node is set by the present input
alone. Two inverters (1u/2u, then 4u/8u) drive the counters' clock.

A pair with a single mirror load was not used. With the prescaler's output high
at vdd the tail sits near 0.5 V and the pair's output cannot fall below it, so
an inverter after it would stay half on (hand estimate from the tail voltage,
not simulated).

Spread with the DC-coupled converter (`divider` bench, converter and counters
as schematics, prescaler extracted from its layout):

| Corner | f_in | div_delay_spread_ps | c2c_delay_spread_ps | delay_floor_ps | ratio_errors |
|---|---|---|---|---|---|
| tt | 4.037 GHz | 0.559 | 0.071 | 0.147 | 0 |
| ss | 4.043 GHz | 0.424 | 0.283 | 0.115 | 0 |
| ff | 3.972 GHz | 0.561 | 0.175 | 0.108 | 0 |

The tt and ss runs were made before the bench gained its shunt option (see the
note on the operating point at ff), the ff run after it.

The prescaler changed between the runs before and after, from its schematic to
its extracted layout. An exploratory deck that holds one prescaler schematic
(prescaler, converter and counters from a 4.04 GHz sine at tt, same pattern)
separates the converter: 5.70 ps at its output with the AC-coupled converter
and 0.16 ps with the DC-coupled one.

Most of what is left at div comes from the counters, whose clock-to-div delay is
0.3 to 0.5 ps shorter at an edge that loads S = 3 and so raises mc.

The new converter is slower, 172 ps from the crossing of outp and outn to the
middle of out at tt against 99 ps before, and draws 0.55 mA against 0.46 mA
(exploratory deck of prescaler, converter and counters driven by a sine in
place of vcobuf at 4.04 GHz). At ss, 125 C and 4.2 GHz the same deck gave
201 ps. With the swallow bench's clock-to-mc delay the modulus-control loop
closes in about 290 ps at tt and 360 ps at ss against its 530 ps budget (hand
estimate). The prescaler bench, which measures the mc window from out's edge,
has not been rerun with the new converter.
