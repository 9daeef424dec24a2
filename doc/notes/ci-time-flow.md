# CPU time of the flow bench

The bench takes the logic (top synth_logic) through the kit's stock OpenROAD
flow by flow/run.sh and reads four figures from the flow's own reports: the
worst slack at the slow and at the fast corner and the worst slack of the
bounded clock-domain crossings (6_corner_slack.rpt), and the routing
violations (5_route_drc.rpt and the detailed router's log). The rows are
logic_slack_slow, logic_slack_fast, logic_crossings (at least 0 ns) and
logic_routed (at most 0). The bench prints its CPU time as bench_cpu_s,
which counts its own process and the flow's.

## Where the time went

At commit 1de96c1 the bench took 1,854 CPU s (1,206 s of wall time) with two
threads. Detailed routing took 1,557 s of it and global routing 142 s, and
pin access alone took 121 s and 101 s of those. Every stage is in the table
under Results.

The detailed router made four passes, of 457, 399, 413 and 136 CPU s, with
2,378, 968, 890 and 9 violations after them. Its first three passes reroute
every net of each of its work boxes that holds a violation, so a pass costs
about the same whether a box has one violation or a hundred. The design is
far from congested: global routing used 27 % of Metal2, 22 % of Metal3 and
2 % of Metal4. The violations were on Metal2 beside the pins' vias: shorts
with runs that pass over a pin, and same-net spacing at notches, because
every Via2 pad is 0.21 um wide and a Metal2 wire is 0.20 um.

## What we tried

The runs below used copies of flow/config.mk of commit 1de96c1 with one
setting changed at a time, through the flow's own Makefile up to global
routing, and then the detailed router alone with one thread on that
database. Router figures are CPU s in all, or per pass where a pass is
named.

- One thread instead of two: the first pass took 358 s instead of 457, with
  the same 2,378 violations. The passes share little work, so the second
  thread mostly adds overhead.
- `detailed_route -no_pin_access` on the global route's database: the same
  2,378 violations after the first pass, and the router's own pin access
  (114 s) is saved.
- One free site beside every cell (CELL_PAD_IN_SITES_DETAIL_PLACEMENT):
  pin access in global routing went from 101 s to 15 s, because abutting
  cells no longer form long rows whose access patterns are solved together.
  The router took 888 s.
- Metal2 adjustment 0.8 in global routing (the other layers 0.3): 572 s,
  with 1,353 violations after the first pass. With one free site 478 s, and
  with the adjustment at 0.95, 373 s.
- Metal4 as the top routing layer: the first pass 10 % to 15 % cheaper.
  Global routing had used 0.1 % of Metal5. One free site, Metal2 at 0.95
  and Metal4 on top: 382 s. Two free sites: 342 s. Three: 386 s.
- CORE_UTILIZATION 55 % and PLACE_DENSITY 0.65: no gain (first pass 163 s
  against 152 s). PLACE_DENSITY 0.46 alone left pin access at 101 s.
- Metal3 adjustment 0.7 with Metal5 in use: passes of 155 and 161 s, worse.
- A non-default rule 0.21 um wide on every signal net, to match the via
  pads: the first pass had reached 30 % after 6.5 min, stopped.
- Tracks in the preferred direction only: `make_tracks` given one pitch
  fills in the other with the same value, which put Metal3's crossing tracks
  on a 0.42 um pitch, off the cells' grid, so it was dropped.
- TopMetal1 and TopMetal2 tracks removed (their pitches miss the 0.48 and
  0.42 um grid): the first pass was no faster.
- jemalloc preloaded: no faster.
- ABC_AREA with one free site: 342 s against 382 s. With two free sites the
  router was left with two violations after its fourth pass, which took two
  more passes and 45 to 61 s to clear. The whole flow took 483 s.
- GPL_TIMING_DRIVEN and GPL_ROUTABILITY_DRIVEN at 0 on top of that: the
  whole flow took 407 s, with a router of 303 s that was clean after its
  fourth pass.
- The final report without the stages' metrics reports (SKIP_REPORT_METRICS)
  and without IR drop analysis: 14 s instead of 40 s, and the corner slack
  report identical line for line.

Note that CPU times on this machine rose by up to a factor of two when other
jobs ran beside ours: synthesis, which does the same work every time, took
14 s in the baseline and 22 to 27 s in some of our later runs. The figures
above compare runs made within the same hour.

## What we changed

In two steps (commits 4f5987c and 2b6cf54):

- CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT
  are 2.
- MAX_ROUTING_LAYER is Metal4, and fastroute.tcl gives Metal2 an adjustment
  of 0.95, so vertical runs go to Metal4 and Metal2 holds the pins' stubs.
- DETAILED_ROUTE_ARGS repeats the flow's own arguments and adds
  `-no_pin_access`.
- SKIP_REPORT_METRICS is 1 and PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES are
  empty.
- flow/run.sh runs one thread (FLOW_THREADS) and stops at the final report
  and 6_final.sdc, so the GDS is not merged. The final report still writes
  6_final.v and 6_final.spef, which the logic power bench takes.
- ABC_AREA is 1. The synthesised netlist has 6,523 cells instead of 7,264,
  synthesis takes 7 s instead of 14 s, and the routed design ends with about
  as many cells (7,425 against 7,393) on 99,736 um2 instead of 103,800 um2.
- GPL_TIMING_DRIVEN and GPL_ROUTABILITY_DRIVEN are 0. Global placement took
  18 to 27 s with both loops and 3 to 4 s without. Repair after placement,
  after the clock tree and after global routing (with the hold margin of
  0.1 ns) runs as before.

Clock periods, derates, hold margin, I/O delays, clock groups, CORNERS with
both Liberty files, read_slang and the stock flow itself are unchanged.

## Results

| Run | CPU (s) | Wall (s) | Slack slow (ns) | Slack fast (ns) | Violations |
|---|---|---|---|---|---|
| commit 1de96c1 (baseline) | 1,854 | 1,206 | 0.2359 | 0.0970 | 0 |
| commit 4f5987c | 562 | 567 | 0.2505 | 0.1069 | 0 |
| commit 2b6cf54 | 372 | 367 | 0.2160 | 0.0921 | 0 |
| commit a6f2bff (comments only since 2b6cf54) | 349 | 345 | 0.2160 | 0.0921 | 0 |
| commit c8126f9's flow folder on the RTL of 06e4c64, flow/run.sh alone | 438 | 436 | 0.2160 | 0.0921 | 0 |
| commit 06e4c64 (crossings bounded, hold margin as clock uncertainty) | 406 | 408 | 0.2623 | 0.0477 | 0 |
| commit 323f325 (report lists unbounded paths) | 606 | 606 | 0.2623 | 0.0477 | 0 |

Each run is `signoff sim signoff/kakariki.toml flow`. The worst slack is hold
at both corners in every run. Setup slack at the slow corner is 0.6505,
0.4241 and 0.6688 ns, at the fast corner 3.0175, 2.7710 and 2.8729 ns. The
run of 4f5987c was made while the machine's load average was 10 to 16 (its
synthesis took 22 s against 14 s in the baseline), the runs of 2b6cf54 and a6f2bff at a
load of 1 to 3. A run of the same configuration from the same RTL gives the
same figures to the last digit.

The last two runs were made one after the other at a load of about 6, the
first in /tmp/flow/base with a copy of the flow folder of c8126f9 (the same
configuration as a6f2bff), the second as `signoff sim signoff/kakariki.toml
flow --out /tmp/flow/run1`. The first gave a6f2bff's figures to the last digit
with 438 CPU s instead of 349, so the load accounts for about a quarter. In
the second the hold slacks are net of the 0.1 ns uncertainty, and its worst
setup slack at the fast corner (1.6421 ns) is the ratio bus crossing. It put
120 hold buffers in after the clock tree against 72, because the repair now
aims 0.15 ns past zero, and its detailed router made passes of 109, 106, 53
and 2 s (921 violations after the first against 902) against 120, 122, 51
and 1 s.

The run of 323f325 (`--out /tmp/flow/run2`) did the same work as that of
06e4c64, with the same hold buffers and the same violations after each pass
of the detailed router, and gave the same figures. It was made at a load of
8 to 12, and every stage took longer (synthesis 9.0 s against 5.2 s, the
detailed router 442 s against 294 s), so its 606 CPU s say more about the
machine than about the flow.

By stage, CPU s:

| Stage | 1de96c1 | 2b6cf54 |
|---|---|---|
| Synthesis | 15 | 8 |
| Floorplan | 6 | 3 |
| Placement | 51 | 13 |
| Clock tree | 15 | 10 |
| Global route | 142 | 36 |
| Detailed route | 1,557 | 266 |
| Fill cells, final report (and GDS merge before) | 41 | 9 |
| Make and the bench itself | 28 | 27 |

In the run of 2b6cf54 the detailed router made passes of 104, 105, 39 and
0 s, with 902, 92, 37 and 0 violations after them. Global routing spent 15 s
on pin access and 5 s on repair_timing.
