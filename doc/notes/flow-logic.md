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
| Hold margin | 0.1 ns | clock uncertainty in the SDC (set_clock_uncertainty -hold), so every hold slack reported is net of it |
| HOLD_SLACK_MARGIN | 0.05 ns | the repair aims past the margin, because detailed routing moved hold slack by up to 8 ps after the last repair |
| Crossings | set_max_delay -ignore_clock_latency, no hold check | in the SDC, from the list in flow/crossings.tcl (see Crossings) |
| Derate | 0.95 early, 1.05 late | in the SDC, on cells and nets |
| ABC_AREA | 1 | a tenth fewer cells, and no worse setup slack at the slow corner |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 2, 2 | pin access a fifth of the time |
| GPL_TIMING_DRIVEN, GPL_ROUTABILITY_DRIVEN | 0, 0 | the later repairs still close setup and hold |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the kit's Liberty limits fanout to 8, clock nets too |
| MAKE_TRACKS | 0.48 um across, 0.42 um along, Metal1 to Metal5 | the platform's own tracks miss the cells' grid |
| MAX_ROUTING_LAYER | Metal4 | Metal5 held under 1 % of the wires |
| FASTROUTE_TCL | layer adjustment 0.3, Metal2 0.95 | Metal2 is left to the pins' own stubs |
| DETAILED_ROUTE_ARGS | the flow's own, with -no_pin_access | global routing's access points are kept |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| SKIP_REPORT_METRICS | 1 | only the corner slack report is read |
| Threads | 1 | FLOW_THREADS; a second thread added a quarter to the detailed router's CPU time |

The settings that save CPU time are measured in the note on the CPU time of
the flow bench.

## Clocks

| Clock | Port | Period (ns) | Basis |
|---|---|---|---|
| ref | ref_clk | 8.0 | 125 MHz reference |
| ref_late | ref_late | 8.0, rising at 1.2 | ref delayed 1.2 ns |
| div | div | 6.9 | 28 oscillator cycles at 4.04 GHz, see below |
| div_late | div_late | 6.9 | div delayed |
| mon | mon | 7.9 | 4.04 GHz / 32 |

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

## Crossings

Every crossing between the five clocks ends on a two-flop synchroniser: the
ratio bus behind its toggle handshake, the monitor's Gray count, the watchdog
toggles and the pulse samples of ref_late and div_late. The one exception is
the monitor's ref_lost, which takes the pump, lock and the fault outputs
down directly, because the reference domain is frozen when the reference
stops.

The five clocks are not asynchronous groups. The flow's OpenSTA reports no
path under a set_max_delay between asynchronous groups, and it has neither
-datapath_only nor set_bus_skew. Each crossing therefore has a set_max_delay
with -ignore_clock_latency from its launch clock to its capture pins, and a
set_false_path -hold on the same paths. The list is kept in
flow/crossings.tcl, which the SDC and the final report both read, and a
pattern that matches no pin stops the SDC's read. The final report also
lists every path between two clocks that no bound covers, which would be
timed as if the clocks were synchronous, and the bench fails on any.

| Crossing | Launch clock | Captured at | Bound (ns) | Slack slow / fast (ns) |
|---|---|---|---|---|
| ratio_request | ref | registers.request_meta | 8.0 | 7.4358 / 7.7757 |
| ratio_bus | ref | registers.n_div, k_div, dither_div | 2.0 | 0.9763 / 1.6009 |
| ratio_acknowledge | div | registers.acknowledge_meta | 6.9 | 6.3753 / 6.6904 |
| gray_count | mon | frequency_monitor.gray_meta | 2.0 | 1.4450 / 1.7791 |
| reference_toggle | ref | frequency_monitor.toggle_meta | 8.0 | 7.4980 / 7.7983 |
| reference_lost | mon | frequency_monitor.lost_meta | 7.9 | 7.3938 / 7.6967 |
| reference_lost_out | mon | ports cp_en, lock, fault, fault_code | 7.9 | 4.8577 / 5.4846 |
| up_sample | ref_late | detector.up_meta | 8.0 | 7.5404 / 7.8141 |
| dn_sample | div_late | detector.dn_meta | 6.9 | 6.4403 / 6.7140 |
| sample_reset | ref | detector.up_late, dn_late (RESET_B) | 8.0 | 5.3875 / 6.9827 |

A single bit is bounded by one period of its launch clock. The Gray count
and the ratio bus are bounded by 2 ns instead, in place of a bound on their
skew. A Gray capture must see at most one bit in motion, so the bits' skew
must stay well inside a mon period, and with clock-to-Q as the least delay
it stays under 2 ns. The ratio bus is held from the request toggle until the
acknowledge returns, and n_div takes it at least two div periods after the
toggle, so 2 ns leaves it far inside that.

reference_lost_out runs from the monitor's ref_lost to the ports, and its
bound includes their 2 ns of output delay. STATUS reads the reference
domain's synchronised copy of the flag instead, because a read in the
reference cycle in which ref_lost changed could otherwise return a mixed
fault code, so rdata is no longer among these ports. sample_reset is the release of the reference domain's reset at the
ref_late and div_late sample flops, a recovery check. A late release there
delays one sample only, which the synchroniser behind the flop absorbs.

The slacks are from the bench run of the tree of commit 73a0da5 (the sections
"slow crossing slack" and "fast crossing slack" of 6_corner_slack.rpt,
`signoff sim signoff/kakariki.toml flow`, 422 CPU s). The worst crossing
is the ratio bus at the slow corner, 0.976 ns. The run of commit 323f325,
before STATUS took the synchronised flag, read 1.085 ns there.

## Results

| Run | div period | Slack slow, setup / hold (ns) | Slack fast, setup / hold (ns) | Route violations | Wall, CPU (min) |
|---|---|---|---|---|---|
| flow/run.sh, first run | 6.4 ns | -0.667 / 0.245 | 2.787 / 0.104 | 0 | 30.8, 55.8 |
| `flow` bench, `signoff sim signoff/kakariki.toml flow --corner tt` | 6.9 ns | -0.212 / 0.251 | 2.798 / 0.105 | 0 | 27.3, 49.1 |
| `flow` bench as above, modulator retimed (doc/notes/dsm3-retiming.md) | 6.9 ns | 0.651 / 0.236 | 3.018 / 0.097 | 0 | 30.4, 54.5 |
| `flow` bench, `signoff sim signoff/kakariki.toml flow --out /tmp/flow/run2`, commit 323f325, crossings bounded, hold net of 0.1 ns | 6.9 ns | 0.5717 / 0.2623 | 1.6421 / 0.0477 | 0 | 10.1, 10.1 |

Every run is of the routed design, with OpenRCX's extraction read at both
corners. The fourth run is of the committed RTL and configuration, so its
figures are the flow's. Its hold slacks are net of the 0.1 ns uncertainty,
and the earlier runs' are not. Its netlist holds 7,476 cells on 100,567 um2
(48 % of the core). The worst setup path at the slow corner is in the
modulator (modulator.lfsr[0] into modulator.s3[23], 0.572 ns), and the worst
at the fast corner is the ratio bus crossing. Its wall and CPU times are the
bench's (flow_wall_min and bench_cpu_s, 606 s) on one thread, on a machine
that other jobs were loading to 8 to 12. The run of 06e4c64, with the same
flow but for the report's check of unbounded paths, took 406 CPU s at a
load of about 6 (see the note on the CPU time of the flow bench).

The third run's netlist holds 7,393 cells on 103,800 um2 (43 % of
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
