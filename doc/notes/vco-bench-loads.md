# Oscillator bench on stand-in loads

## What failed

The `vco` bench loaded vcobuf with two 4u gates and 20 fF a side and fed the oscillator
and both buffers from ideal 10 uA sources. The prescaler's clock input alone is about
100 fF a side, and the bias cell's outputs move away from 10 uA with the corner, so the
band set, Kvco and the current came from a circuit that the synthesizer does not hold.

## Fix

The bench now holds what the synthesizer puts around the oscillator:

- the bias cell, which feeds the oscillator, vcobuf, outbuf, the prescaler, the
  converter and div32 from its own outputs;
- the prescaler with its converter, and the monitor divider, on vcobuf's outputs;
- the wire estimates of the synthesizer's netlist (30 fF on each of vcobuf's outputs,
  16 fF on each side of the tank).

The prescaler divides by a fixed modulus, because the swallow counter loads only the
prescaler's modulus input and not vcobuf. The oscillator keeps its own supply source, so
the current it prints is still the oscillator's alone.

The added devices (181 MOS against 50) make each transient about 3.5 times slower. To
keep the bench within its time, each frequency is now read over 12 cycles instead of 22
and every transient stops at 9.5 ns instead of 13 ns. On the band set of the old bench
at tt the shorter reading moved no band by more than 0.6 MHz and the least overlap by
0.6 points.

## Effect

Figures of the `vco` bench on the schematic, before (stand-in loads, ideal bias,
unfiltered tail) and after (real loads, bias cell, filtered tail):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_min_ghz | 3.3857 | 3.3790 | 3.3510 | 3.3311 | 3.3911 | 3.3950 |
| f_max_ghz | 4.0389 | 4.0284 | 4.0785 | 4.0330 | 3.9601 | 3.9696 |
| overlap_pct | 158.4 | 156.6 | 126.9 | 118.0 | 190.6 | 190.5 |
| kvco (MHz/V) | 108.6 | 106.0 | 112.0 | 100.8 | 107.2 | 108.8 |
| kvco_band | 15 | 16 | 15 | 17 | 17 | 16 |
| i_ma | 3.102 | 3.208 | 2.917 | 3.505 | 3.406 | 3.269 |
| amp_v | 0.902 | 0.920 | 0.823 | 0.913 | 0.975 | 0.947 |
| c_vtune_ff | 498.9 | 505.5 | 458.8 | 465.3 | 530.8 | 532.5 |

The largest change is at ss, where the oscillator on the bias cell draws 20 % more
current than on the ideal 10 uA. Its amplitude rises, the band set moves down by 20 to
45 MHz and Kvco at the band nearest 3.668 GHz falls by 10 %. At tt most of the change
comes from the filtered tail, whose gate starts 3.5 mV high in a run from an operating
point (see the note on the tail noise). Band 15 at vtune 0.6 V read 3.6648 GHz on the
old bench, 3.6676 GHz with the real loads and the bias cell but no filter, and
3.6568 GHz with the filter (the old bench's gain runs and exploratory transients, all
at tt). Every range and overlap row is still met with a wide margin at all three
corners.

The tt run took 26.7 min of CPU time, ss 27.7 min and ff 29.2 min, against 10.3, 10.5 and
10.8 min for the old bench, all on a shared host running other simulations.
