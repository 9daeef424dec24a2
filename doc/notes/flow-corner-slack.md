# Flow: the stock reports hold no slack for each corner

## What failed

The first run of the flow with CORNERS = slow fast left a final report
whose report_wns and report_worst_slack sections give one number, the worst
over both corners, and whose metrics hold no figure per corner. The
specification judges the slow and the fast corner apart, so the flow bench had
nothing to read for either.

## Cause

The OpenROAD build on this machine has OpenSTA with scenes. Its
report_worst_slack takes no corner option (`-corner` is refused with
STA-0562), and the flow's report_metrics calls it without one.

## Fix

flow/corner_slack.tcl runs as the flow's POST_FINAL_REPORT_TCL, after the
final extraction has been read, and writes 6_corner_slack.rpt. For each corner
it holds the `report_checks -scenes CORNER -format slack_only` table of setup
(max) and hold (min) slack by path group, then the three worst paths of each.
Recovery and removal fall in the group `asynchronous`, and the bounded
clock-domain crossings in the group `path delay`, so they count too. The
bench takes the least entry of each table and fails when a section or a
table is missing or holds a line that it cannot read.

The report ends with a section for each corner that gives the worst setup
slack of every crossing in flow/crossings.tcl, one line each, or `none`
where the STA finds no path. The bench takes the least of them at both
corners as crossing_slack_ns, and fails on `none`, on a crossing that is
missing or listed twice, and on a line that it cannot read.
