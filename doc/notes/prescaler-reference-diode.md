# Long reference diode against short clocked tails

## What failed

The design review asked for a reference diode of at least 2u by 0.5u in place of the single 0.5u by 0.13u finger that sets the twelve 24-finger clocked tails. A plain 2u by 0.5u diode at the bias block's 10 uA sits at a gate voltage of 0.40 V at tt, against 0.62 V for the minimum-length finger. Each tail would then carry about 4.5 uA instead of 190 uA, and no width of a 0.5u-long diode brings its gate voltage up to the short finger's.

## Cause

At the minimum length the kit's nmos has a threshold about 0.2 V higher than at 0.5u, so a long diode and short mirror devices do not share a gate voltage at any practical size ratio. The same step also moves with the corner, which a single long device cannot follow.

## Fix

The diode is now four devices in series, each of five 0.5u by 0.13u unit fingers (MB1 to MB4), so it has 2.5u by 0.52u of gate and the same fingers as the tails. Four in series alone raised the tail current by 20 to 22 % over the single finger, because the upper three devices see body effect. The fifth finger in parallel takes that back.

| Diode | Tail current, tt | ss | ff |
|---|---|---|---|
| one finger, 0.5u by 0.13u | 192.1 uA | 189.8 uA | 197.1 uA |
| 2u by 0.5u, one device | 4.5 uA | 6.9 uA | 3.6 uA |
| 4 in series of 4 fingers | 234.0 uA | 230.4 uA | 236.1 uA |
| 4 in series of 5 fingers | 190.4 uA | 188.1 uA | 191.7 uA |

These currents are from an exploratory operating-point deck (build/work/P/dc, the kit's models only, a 12u 24-finger tail at 0.3 V drain). With the stack the prescaler draws 3.29 mA at tt (`prescaler` bench, schematic), against 3.26 mA before. The gate area is twenty unit fingers, so the diode's threshold mismatch is about 4.5 times smaller than that of one finger.
