# cml2cmos: pattern run stopped by a divider edge at the end of the record

## What failed

An exploratory run of the pattern deck (prescaler, converter and counters from a
sine at 4.04 GHz, stopped at 130 ns) simulated cleanly, but the count check
refused the record: "the oscillator's record does not span the divider's".

## Cause

The last rising edge of div fell at 129.916 ns, after the last clock edge at
129.823 ns, and the next clock edge lay beyond the stop time. The counts need a
clock edge on both sides of every divider edge, so the check was right to stop.
Where div's last edge lands depends on the corner's frequency, so the `divider`
bench could meet the same end in either of its runs.

## Fix

Both runs of the `divider` bench drop divider edges in the last nanosecond of the
record before counting, which leaves a clock edge after each edge that is kept.
