# Bandwidth window at ff on the longer NMOS pair

## What failed

The model bench at ff on commit e9b1e11 (blocks characterised from the schematics, the
regulated bias and the NMOS pair at 0.26 um) reads bandwidth_window_low 1.484 MHz against
1.5. Every other model row is met at ff, and every model row at tt and ss.

| Lock vtune | Kvco before (MHz/V) | Kvco now (MHz/V) | Bandwidth before (MHz) | Bandwidth now (MHz) |
|---|---|---|---|---|
| 0.35 V | 70.3 | 70.7 | 1.57 | 1.484 |
| 0.6 V | 97.9 | 100.4 | 2.13 | 2.065 |
| 0.85 V | 97.3 | 101.5 | 2.10 | 2.071 |

Before is CI's run of commit 7226080. At tt the window now reads 1.641 to 2.104 MHz, and at ss
1.678 to 2.079 MHz.

## Cause

Not settled. The trim sets the pump from the Kvco secant between 0.4 and 0.6 of VDD, which
rose by 3 to 4 % at ff while Kvco at 0.35 V stayed, so the loop at 0.35 V lost about 5 % of
its bandwidth. The band set at ff also moved down by about 50 MHz (vco bench, ff, commit
aa562a3), because the regulated bias feeds ff a 6 % larger tail, and the cold start now locks
in band 23, where the varactor is a larger share of the tank.

A diagnostic model run at ff with the regulated bias and the core of commit 62c0679 (NMOS
pair at 0.13 um, C1 350 fF, tail at 2.6 mA) reads Kvco 73.1, 99.6 and 92.3 MHz/V and
bandwidth 1.632, 2.177 and 2.018 MHz at the three locks, so the bias alone keeps the row, and
the new core is what lowers Kvco at 0.35 V and raises it at 0.85 V, likely through its smaller
amplitude, which averages the varactor's C-V step over less of the curve.

## Fix

The oscillator's core went back to the NMOS pair at 0.13 um and its 2.6 mA tail (commit
4ae2466), with the regulated bias kept, which the diagnostic run above shows meeting the row.
The tail margin and the pushing that the longer pair was for stay in the pending list. A
lower varactor gate bias (vbl, 0.6 of VDD), which might let the longer pair keep the row, was
not tried.
