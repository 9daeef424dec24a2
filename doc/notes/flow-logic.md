# Flow: the logic through the stock OpenROAD flow

The logic (top synth_logic) goes through the kit's stock OpenROAD flow by
flow/run.sh, which calls the flow's own Makefile with flow/config.mk and
works in a folder of its own (build/flow for `make flow`, the bench's run
folder for the `flow` bench). Yosys reads the RTL with its built-in slang
front end (SYNTH_HDL_FRONTEND = slang). The flow's `make lvs` is not used.

## Settings

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | kit Liberty at 1.08 V 125 C and 1.32 V -40 C, repaired and reported at both |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repaired past zero at both corners |
| Derate | 0.95 early, 1.05 late | in the SDC, on cells and nets |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the kit's Liberty limits fanout to 8, clock nets too |
| MAKE_TRACKS | 0.48 um across, 0.42 um along, Metal1 to Metal5 | the platform's own tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| Threads | 2 | FLOW_THREADS |

## Clocks

| Clock | Port | Period (ns) | Basis |
|---|---|---|---|
| ref | ref_clk | 8.0 | 125 MHz reference |
| ref_late | ref_late | 8.0, rising at 1.2 | ref delayed 1.2 ns |
| div | div | 6.9 | 28 oscillator cycles at 4.04 GHz, see below |
| div_late | div_late | 6.9 | div delayed |
| mon | mon | 7.9 | 4.04 GHz / 32 |

Every crossing between the five clocks ends on a two-flop synchroniser (the
ratio bus behind its toggle handshake, the monitor's Gray count, the watchdog
toggles, the pulse samples), so the five clocks are asynchronous groups. No
bound is set on the Gray count's or the ratio bus's skew across the crossing.
The release of the reference domain's reset at the div_late sample flop is
not timed either, because that flop's output is synchronised again.
up, dn and rst_n are false paths from their ports. The register bus and the
outputs to the analog blocks have 2 ns of the reference period outside the
logic, and p and s have 2 ns of the divider period after the falling edge of
div that launches them.

The divider's shortest cycle sets its period. The modulator's output reaches
-2, so a cycle can be N - 2 oscillator cycles long, and calibration runs the
oscillator above its target while it tries bands. From the band tables of tt,
ss and ff at 0.5 and 0.7 VDD, the fastest cases are N = 30 with K near its top
at band 31 (4.03 GHz at ss, 28 cycles, 6.95 ns) and N = 29 trying band 24
(3.86 GHz, 27 cycles, 7.0 ns). For N = 28 the search rejects band 16
(3.645 GHz or more) for every target up to 3.625 GHz and never tries a band
above it. Note that this rests on a margin of 10 to 37 MHz: a corner at which
band 16 falls below a high N = 28 target lets the search try band 24, and
the cycle is then 26 cycles at 3.86 GHz, 6.7 ns.

## Results

| Run | div period | Slack slow, setup / hold (ns) | Slack fast, setup / hold (ns) | Route violations | Wall, CPU (min) |
|---|---|---|---|---|---|
| flow/run.sh, first run | 6.4 ns | -0.667 / 0.245 | 2.787 / 0.104 | 0 | 30.8, 55.8 |
| `flow` bench, `signoff sim signoff/kakariki.toml flow --corner tt` | 6.9 ns | -0.212 / 0.251 | 2.798 / 0.105 | 0 | 27.3, 49.1 |
| `flow` bench as above, modulator retimed (doc/notes/dsm3-retiming.md) | 6.9 ns | 0.651 / 0.236 | 3.018 / 0.097 | 0 | 30.4, 54.5 |

Every run is of the routed design, with OpenRCX's extraction read at both
corners. The third run is of the committed RTL and configuration, so its
figures are the flow's; its netlist holds 7,393 cells on 103,800 um2 (43 % of
the core), and its worst setup path at the slow corner is still in the
modulator (registers.k_div[1] into modulator.s2[23]), followed by the ref group
at 0.817 ns. The final report lists about a hundred drivers with no parasitics: ten
unused inputs (wdata[31:22]) and the outputs of the clock tree's dummy loads,
none of which drives a net. The second run's netlist holds 7,466 cells on
105,702 um2 (46 % of a 228,386 um2 core). Detailed routing takes about 22 of
the 31 minutes of the first run. Figures are from the extracted layout of the
logic alone.

## Worst paths at the slow corner before the retiming

Three endpoints failed, all in the modulator, in the second run:

| Startpoint | Endpoint | Slack (ns) |
|---|---|---|
| modulator.x2[2] | modulator.e1[22] | -0.212 |
| modulator.x2[2] | modulator.e1[23] | -0.065 |
| modulator.lfsr[0] | modulator.e1[21] | -0.014 |

These paths run from the state registers through the loop filter's sum of
eight terms, the quantizer's comparisons and the error yq - v, about 30
cells deep. The flow's repair stops at -0.16 ns after clock tree synthesis,
reaches -0.79 ns with global routing's wires and ends at -0.21 ns. The next
worst group at the slow corner is ref, with 0.646 ns (registers.k into
search.kept_count). The path is the modulator's own loop, so no register
stage could be added without changing its transfer function. The modulator was
retimed with its output sequence kept bit-exact (doc/notes/dsm3-retiming.md),
which gave the third run.

A delay target for ABC of 4.0 ns (ABC_CLOCK_PERIOD_IN_PS) gave the same
netlist as the default 8.0 ns, cell for cell, so it is not set.

## Power

The loop bench takes the logic's power from the routed netlist and its
extraction when `make flow` has left them in build/flow, and says which
netlist it used. With the first run's netlist the logic draws 11.9 mW at tt
(gate-level activity through calibration into lock, typical Liberty), of
which the clock trees take 4.9 mW. The loop bench at tt gave
6.2 mW with the synthesised netlist and no wires.
