# Pump gave the wrong charge in the transistor run

## What failed

The `loop` bench's transistor run enables the pump 5 ns before the first
checked cycle, holds the divider late for five cycles and then moves the
reference so that it is early for five. The filter's charge, from C1, C2, C3
and the varactor at the corner, is compared with Icp (160 uA) times each
half's summed error. At tt, on the schematic with the pump as it was before
its enable path changed, the run gave:

| Half | Mean error | vcp move | Charge | Icp times error | Ratio |
|---|---|---|---|---|---|
| late | 267 ps | 2.9 mV | 13 fC | 214 fC | 0.06 |
| early | -344 ps | 130 mV | 466 fC | -275 fC | -1.69 |

So the pump put almost nothing into the filter while the divider was late, and
then raised vcp by about 50 mV a cycle while the divider was early. The
earlier check, which ran ten late cycles and judged only the sign of the vcp
move, passed on this behaviour.

The charges above are from node voltages averaged over 1 ns, read again from
the run's waveforms. The bench as first run sampled each node at an instant
and printed 24 fC and 446 fC. vtune carries about 10 mV of ripple at twice
the oscillator's frequency, so the bench now averages.

## Cause

For about 40 ns after cp_en the pump carries no charge, and vcp then rises on
every cycle whatever the detector asks. This matches the whole transistor
loop at tt and ss, where vcp stood still for five cycles after the enable and
then climbed, and points at the pump's bias settling after cp_en (pbias held
at vdd and the sink's gate at ground while disabled). The settling run, whose
pump is enabled from its operating point, does not show it.

## Fix

The pump now keeps its bias while it is disabled, so its enable takes effect
at once. On that netlist the same bench gives charges within the factor of two
in both halves (schematic):

| Corner | Late half | Early half |
|---|---|---|
| ss | 0.81 of Icp times error (179 fC) | 0.75 (-199 fC) |
| ff | 1.07 (213 fC) | 1.10 (-292 fC) |

The tt run has to be repeated on the new netlist.
