# Prescaler layout

The prescaler is drawn by layout/prescaler.py from the kit's PCells, with every device sized as in the schematic, and written to build/layout/prescaler.gds by `make layout`. doc/plots/prescaler_layout.png shows it (layout/plot.py).

## Floorplan

- The six latches stand in one row, FF1 master to FF3 slave, in tiles of 31 um. The clock buses (Metal3, 0.3 um wide and 1.3 um apart) run straight under the row, so every clocked tail taps its bus the same way.
- In each tile the track tail is on the left and the hold tail on the right. Each tail's 24 gates are joined by a poly bar contacted at both ends, and each end drops to the bus on Metal2. Sources go down to the vss rail, drains up to a Metal1 bar that the pair above lands its sources on.
- The track devices stand over the track tail and the hold pair over the hold tail, each pair symmetric about its tail's middle with its gate contacts on the outer sides. The two loads sit either side of the tile's middle and reach up to the vdd rail.
- Each latch has two Metal3 lines of its own for its outputs. Eleven Metal3 tracks above the loads carry the signals between latches and from the bias (master to slave, outp and outn, q2p, q2n, q3p, vref and mcb). vref runs between two vdd lines, stitched to the vdd rail every 8 um, and mcb runs above the upper one. Inputs come down to their gates on Metal2 beside their devices.
- The reference diode (MB1 to MB4), the vref mirror and its load and the mc inverter (2u nmos and 4u pmos, two fingers each) sit left of the row. The coupling capacitors CCP and CCN lie below the buses with RBP and RBN between them, and CB and CR at the left, with their bottom plates on the bus or on vss.
- Substrate ties sit under the vss rail every 5 um. clkp and clkn are labelled on the capacitors' top plates (TopMetal1), outp and outn on their tracks, ib and mc on Metal2, vdd and vss on the rails.

## Checks

`signoff run signoff/prescaler.toml --only drc,lvs,pex` gave zero DRC errors with the kit's KLayout deck (density and antenna rules are not run on the cell) and an LVS match by netgen. The cell measures 8886 um2 (prescaler.area_um2). The capacitance-only extraction holds 411.2 fF of wiring (prescaler.wiring_fF), of which 116.3 fF is on vdd.

| Net | Extracted capacitance |
|---|---|
| ckp, ckn | 43.8 fF, 45.2 fF, of which 8.3 fF between them |
| vref | 55.9 fF, of which 45.4 fF to vdd and 0.34 fF to q3p and mcb |
| q3p, q2p, q2n | 39.7 fF, 21.7 fF, 13.1 fF |
| mcb | 30.4 fF |
| outp, outn | 13.5 fF, 18.1 fF |
| master outputs (m1p to m3n) | 15.3 to 16.1 fF |
| ib | 15.0 fF |

These are the totals of every extracted capacitor on the net, to the rails and to other nets. outn carries 4.6 fF more than outp, because its track runs on to the gate contact of FF2 master's right-hand track device. The schematic had 10 fF a side on ckp and ckn as its only wire estimate, and that estimate is gone from it. The first extraction had vref between the tracks of q3p and mcb, with about 20 fF from each, which made a late mc slow FF1 (see the note on the kicked vref).

`signoff run signoff/prescaler.toml --only faults` plants tests/faults/prescaler_q2n_via.patch (the riser of q2n stops one via short of its track) and LVS catches it.

## Against the schematic

The prescaler bench on the extracted prescaler, with the converter's schematic as its load:

| Corner | Errors | Highest frequency counted right | clk_to_q | Converter delay | Prescaler current | Latest mc | Earliest mc |
|---|---|---|---|---|---|---|---|
| tt | 0 | 6.00 GHz, miss at 6.25 | 56.1 ps | 180.1 ps | 3.20 mA | 294.3 ps | -539.6 ps |
| ss | 0 | 5.20 GHz, miss at 5.45 | 65.4 ps | 222.5 ps | 2.90 mA | 251.4 ps | -637.0 ps |
| ff | 0 | 6.50 GHz, miss at 6.75 | 51.2 ps | 153.5 ps | 3.42 mA | 352.2 ps | -483.6 ps |

The mc times are arrivals at the mc pin from the rising edge of out at the top frequency, the worse of the two directions. The tt and ss rows are `signoff sim signoff/prescaler.toml prescaler --corner tt` and `--corner ss` (build/work/P2/ext_tt and ext_ss). The ff row is the same command run on the same extraction and converter netlist from a copy of the project's build files (build/work/P2/ext_ff2). Each corner took 51 to 59 ngspice runs and 430 to 830 s of CPU on the merged extraction.

On the schematic at ss the prescaler counted right up to 6.95 GHz and missed at 7.20 GHz, with clk_to_q 53.1 ps, the latest mc at 354.2 ps and the earliest at -571.1 ps (`signoff sim signoff/prescaler.toml prescaler --corner ss --schematic`, build/work/P2/sch_ss). The wiring costs 12.3 ps of clk_to_q and 1.75 GHz of the highest frequency at ss. The extracted prescaler still works 1.17 GHz above the oscillator's highest frequency at ss.

On the schematic at ff the bench counted right up to 8.00 GHz, the sweep's end, with clk_to_q 44.2 ps, the latest mc at 412.6 ps and the earliest at -454.5 ps (`--corner ff --schematic`, build/work/P2/sch_ff). The extraction moves the latest mc 60 ps earlier at ff, of which 11 ps is the longer delay from the clock to out. The window keeps its width of one output period.

The first extraction failed at ff, because vref was kicked by mcb and q3p, and the window search failed at tt, because its early probe lay inside the window for divide by 5. Both are described in their own notes, together with FF3's metastable aperture, for which the mc inverter was made twice as strong.

Ten mismatch samples at ss on the extracted prescaler (`signoff sim signoff/kakariki.toml prescaler_mismatch --corner ss --samples 10`, build/work/P2/mm_ss) all counted every period right at 4.2 and 3.0 GHz with both moduli. One sample checked 65 periods instead of 66, because one of its runs ended a period earlier. Every run still held the 16 periods that the bench requires.
