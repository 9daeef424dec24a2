# Charge pump: no charge for five cycles after enable, then too much

## What failed

In the whole transistor loop at ss (`make loop-full`, pump enabled at a pause with a 300 ps
phase error) vcp did not move for the first five reference cycles after cp_en rose, then
climbed about 40 mV a cycle, and vtune overshot by about 280 mV where the linear loop predicts
about 100 mV. The loop did not lock within 2 us at tt or ss.

The cp_enable bench shows the same on the pump alone, with the bias cell feeding it and the
lpf cell as its load. Pulses of 300 ps every 8 ns arrive through kit inverters, from three
cycles before the enable, and the first pulse that counts comes 4.7 ns after the enable. On
the earlier pump at ss (`signoff sim`, an early form of the cp_enable bench with 0.3, 0.6 and
0.9 V start points for both pulse trains and 40 cycles, schematic), the charge into the filter
as a share of Icp times the pulse width was:

| cycle after enable | up from 0.6 V | dn from 0.6 V |
|---|---|---|
| 1 | 19 % | -15 % |
| 2 to 5 | 1 to 9 % | -3 to 2 % |
| 6 | 39 % | -8 % |
| 10 | 251 % | -15 % |

A negative share is charge of the wrong sign. Up pulses from 0.3 V reached 201 % by cycle 10
and dn pulses from 0.3 V -59 %. Cycles 31 to 40 were still 174 % off, so the pump had not
settled 300 ns after the enable. The enable edge itself moved an idle pump's vcp by 6 mV, and
while disabled the pump let up to 2.5 fC a pulse through to vcp.

## Cause

Disabling stopped the pump's bias. The ib diode was shorted, the PMOS tails were held off, the
0.2 VDD follower's output ngr and the DN gate nbf were pulled to ground, pbias was held at vdd
and the sinks' sources were opened. On enable every node started again from 10 uA units.
pbias had to come down from vdd across 1.35 pF and the UP gates, while nbias follows nbf
through 50k and 1.35 pF only once the replica loop has settled. The up pulses above Icp and
the dn pulses of the wrong sign point at the UP source coming back before the DN sink. The
unmatched current, which the dummy buffer's 20 uA cannot absorb, would drive the dummy and
switch nodes away from vcp, and every switching then dumps their charge into it. We did not
plot those nodes.

## Fix

The bias, the mirrors, the replica amplifier and the dummy buffer now run whether or not the
pump is enabled. en acts only on the switch drives. Two NAND and two NOR gates inside the cell
turn both output switches off and both dummy switches on while en is low, so the UP and DN
currents flow through the dummy branch, which the buffer holds at vcp. This is the idle state of
an enabled pump, so an enable with the detector idle changes no gate in the cell and no charge
is injected. The enable shorts, the divider switch and the sinks' series switches are gone.

- The gates are sized to drive the switches as fast as the detector's own 2u/1u inverters
  (2u NMOS stacked in the NANDs, 4u PMOS stacked in the NORs).
- A disabled pump's output switches now see almost no voltage across them, since the dummy
  branch holds the current sources at vcp. The cp bench's leak_na (either switch on, vcp forced
  to 0.3, 0.6 and 0.9 V) fell from 0.39 to 0.021 nA at tt and from 27 to 1.3 nA at ss, and is
  0.044 nA at ff.
- A disabled pump now draws its idle current, 0.30 mA at tt (cp bench i_off_ua 295.8) against
  0.044 uA before.

## Results

The cp_enable bench (`signoff sim signoff/kakariki.toml cp_enable`, schematic) runs up trains
from 0.3 and 0.6 V and dn trains from 0.9 and 0.6 V, because a one-sided train lifts vcp about
80 mV above the filter's C1 node through R1. Each cycle's charge is counted into the filter plus
the pump's own output capacitance (86 to 107 fF), which takes up part of the lift. The table
gives the worst of both trains and both start points.

| corner | cycles 1 to 10 against Icp times the width | cycles 1 to 10 against cycles 16 to 20 | enable step | disabled charge a pulse |
|---|---|---|---|---|
| tt | 4.2 % | 3.0 % | 0.031 mV | 0.027 fC |
| ss | 5.4 % | 3.0 % | 0.025 mV | 0.033 fC |
| ff | 4.6 % | 3.1 % | 0.038 mV | 0.019 fC |

Through cycle 10 every train but the dn train from 0.9 V stays within 1.5 % of its first
cycle, so what remains is not a start-up. The dn trains from 0.9 V read up to 5 % high because the
replica loop matches DN to UP at the present vcp, which lies below the 0.9 V at which Icp is
taken, and the up trains from 0.6 V read up to 5 % low at ss, where the lifted vcp leaves the
UP source less headroom.

The cp bench still holds its rows on the schematic (`signoff sim signoff/kakariki.toml cp`).
Figures of the earlier pump, where they were run, are in parentheses. Those at ss come from
the same ss deck run in ngspice with the earlier pump's netlist.

| corner | mismatch_pct | sw_mismatch_pct | lock_offset_ps | leak_na |
|---|---|---|---|---|
| tt | 0.099 (0.101) | 5.88 (5.38) | 18.1 (11.6) | 0.021 (0.39) |
| ss | 0.40 (0.41) | 6.36 (7.30) | 27.1 (13.0) | 1.3 (27) |
| ff | 0.096 | 5.74 | 13.2 | 0.044 (0.54) |

The lock offset (up and dn pulses together) is worst at vcp 0.9 V, where the DN switch has the
least gate drive. At 0.3 and 0.6 V it is within 11 ps at every corner. At ss the new gates
move it by 10 to 14 ps towards DN at all three levels (5.4, 0.6 and -13.0 ps before, -4.3,
-10.5 and -27.1 ps now), so their rising and falling edges are not yet balanced. Resizing
them has not been tried.
