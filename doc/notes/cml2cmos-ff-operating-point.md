# cml2cmos: no operating point for the divider bench at ff

## What failed

With the DC-coupled converter the `divider` bench stopped at ff before its
first time step: "Transient op failed, timestep too small", after dynamic gmin,
true gmin and source stepping had failed, with every node at nan. The same
deck had solved at tt and ss.

## Cause

Copies of the ff deck were run for the operating point alone:

| Converter in the deck | Operating point |
|---|---|
| former AC-coupled | solved |
| DC-coupled | failed |
| DC-coupled, a 0.5u bleed from the ib mirror on each PMOS diode | failed |
| DC-coupled, `.option rshunt=1e10` | solved |

The converter alone solved at ff with its inputs equal and at either state. The
self-biased inverter used to hold clk near mid-supply at the operating point,
where every stage of the counters' flops conducts a little. The DC-coupled
converter drives clk to a rail, so one stage of each flop floats, and at
-40 C its leakage is too small to pin the node. We take this to be the cause,
but it was not isolated further.

## Fix

The bench puts 10 Gohm from every node to ground (`rshunt=1e10`), as the `loop`
bench does for the whole synthesizer. At that value a floating flop node
leaks away over tens of microseconds, far longer than a clock cycle. The
bleed transistors were not kept. The `loop` bench already carried the shunt
option; no other bench has the converter drive the counters.
