# Logic bench: fault codes, writes in CHECK and HOLD, and the prediction's bound

The logic bench now runs two Verilator testbenches, logic_tb around the
behavioural plant and the modulator's own dsm3_tb, then the reset test in
Icarus. Every case prints its number of checks. The bench stops each
simulation at a limit counted in simulated clock periods and fails when it is
reached. A failed case listed in signoff/pending as `logic-case-NAME`, with its
reason, is printed as a listed miss and left out of `failures`. A listed case
that passes, or a row that names no case, fails the bench, so the list cannot
go stale.

## Prediction's bound

The sequencer predicts vtune on a straight line through the kept band's count
at 0.5 VDD with the trim's slope over 0.4 to 0.6 VDD. Kvco falls toward the
window's ends, so a write predicted near 1/4 or 3/4 of VDD could lock outside
the pump's window. We changed the bound from 320 d to 280 d (in 1/2048 count,
with d the trim difference), which is 0.219 VDD either side of mid in place of
0.25 VDD.

The plant could not see this before, because its band tables kept only the
quadratic of the tank fit. benches/band_tables.py now writes the cubic term as
well, and the plant tunes on the whole cubic about vdd/2. We regenerated the
three tables from the characterisation of this commit (`benches/band_tables.py`,
162, 154 and 244 CPU s at tt, ss and ff). The cubic term is -59 to -127 MHz/V3,
so Kvco at 0.3 V from mid is some 25 % below its value at mid. Against the
previous tables, f_mid moved by at most 1.0 MHz, Kvco by at most 0.43 MHz/V and
the bend by at most 1.9 MHz/V2.

Each corner locks on band 16 and takes writes predicted 0.215 VDD from mid
(inside the bound, which must stay in lock within 1/4 to 3/4 of VDD) and
0.225 VDD from mid (beyond it, which must recalibrate and relock within 1/3 to
2/3).

| Case | Predicted | 320 d bound | 280 d bound |
|---|---|---|---|
| bound_tt_low | 0.285 VDD | kept, 0.249 VDD (fail) | kept, 0.271 VDD |
| bound_tt_high | 0.715 VDD | kept, 0.729 VDD | kept, 0.729 VDD |
| bound_ss_low | 0.285 VDD | kept, 0.283 VDD | kept, 0.256 VDD |
| bound_ss_high | 0.715 VDD | kept, 0.735 VDD | kept, 0.735 VDD |
| bound_ff_low | 0.285 VDD | kept, 0.267 VDD | kept, 0.242 VDD (fail) |
| bound_ff_high | 0.715 VDD | kept, 0.720 VDD | kept, 0.703 VDD |
| beyond_bound, six cases | 0.275 or 0.725 VDD | kept in lock at 0.243 to 0.740 VDD (fail) | recalibrated, 0.43 to 0.57 VDD |

The two runs differ at the same prediction because the kept count and the
trim difference are whole counts, and the plant's phases carry over from the
earlier cases, which differ between the two RTLs. Solving the band table for
the lock point reproduces both runs: at tt, band 16 at mid is 1867.8 counts,
and a kept count of 1867 with d = 99 puts the write at 0.249 VDD, 1868 at
0.271 VDD. One count of the kept band is 0.016 VDD of prediction.

The 280 d bound still misses at ff on the low side. There the table's bend
(+19 MHz/V2) adds to the cubic, so lock lies 0.043 VDD below the straight line
at 0.285 VDD, and a write at the bound itself would settle near 0.236 VDD by
the same table. At tt the low side holds only when the kept count rounds up,
as above. A bound of about 256 d (0.20 VDD) on the low side would hold 1/4 at
every corner with a count to spare. We kept 280 d, because the model's window
rows are placed where writes at this bound lock, and left `bound_ff_low` as a
listed miss.

## New cases

| Case | Checks | Result |
|---|---|---|
| trim_range_low_gain | 6 | pass: tuning at a third gives code 3 at 425 us with icode 31, loop open at the middle tap for 200 us; the same ratio written again locks at 0.55 VDD |
| trim_range_no_gain | 5 | pass: no tuning gives code 3 with a zero difference, then the same recovery |
| no_lock_code4 | 7 | pass: with the pump at zero the loop closes, code 4 follows 200.0 us later with the loop open and no lock seen; the same ratio written again locks |
| control_dither | 8 | pass: CONTROL reads back 0 and 1, dither_en reaches dsm3 4 divider periods after the write, no dither term in 4096 steps with it off, one within 64 steps with it on, lock kept |
| write_in_check_far | 7 | pass: a write landing in CHECK to a band of N 30 restarts once and locks on band 24 at 0.56 VDD |
| write_in_check_near | 7 | pass: a write landing in CHECK 0.2 of a band step away closes without a restart on band 16 at 0.53 VDD |
| write_in_hold_from_search | 7 | pass: mon stops in a cold start's search, a write to N 30 during hold; hold leaves to PRESET and locks on band 24 |
| write_in_hold_from_fault | 7 | pass: mon stops in FAULT code 2, the bands return and a write is made during hold; hold leaves to FAULT, which then recalibrates and locks on band 24 |
| dropout_ref_cold_search, dropout_mon_cold_search | 7 each | pass: a stop in a cold start's search, hold leaves to PRESET, lock on band 16 at 0.50 VDD, pump never on while calibrating |
| dropout_ref_cold_trim, dropout_mon_cold_trim | 7 each | pass: the same in the trim |
| dropout_ref_fault_code3, dropout_mon_fault_code3 | 6 each | pass: FAULT with code 3 comes back with code 3 |
| dropout_ref_fault_code4, dropout_mon_fault_code4 | 6 each | pass: the same with code 4 |
| refuse_clear_n27, refuse_clear_n31 | 3 each | pass: writing the held ratio back clears the fault, the code and the refused bit without a recalibration |
| bound_CORNER_SIDE, six cases | 4 each | five pass, bound_ff_low listed (above) |
| beyond_bound_CORNER_SIDE, six cases | 4 each | pass |

The ref stop cannot be combined with a write, because the register port runs
on the reference clock, so the writes during hold stop mon only.
step_within_band now judges both of its steps (two checks in place of one),
and it passes: 0.40 and 0.66 VDD predicted, neither step drops lock.

## Modulator testbench

dsm3_tb checked the output level against -2 to +3, which cannot fail because
the quantiser clamps. It now checks the quantiser's input, which must stay
within half a ratio step of the outer levels (-2.5 to +3.5 steps), so that the
quantiser's error stays bounded and the clamp never acts. Each long run is a
case with six checks (reset encoding, input range, encoding, P range, ratio
range and mean), and two runs without dither were added. The input spans
-1.58 to +2.59 ratio steps over all ten runs of 2^20 steps, and every case
passes.

## Cycle limit

logic_tb stops after 8,000,000 reference periods of simulated time
(+cycle_limit) and dsm3_tb after 10·2^20 + 4096 divider periods (+step_limit).
Both are counted in the simulation and do not depend on the machine. The
cases use 6,955,302 and 10,485,760. The bench fails when either line reporting
the limit appears.

## Restart in the sequencer

The three copies of the restart (in CHECK, in first lock, and in lock and
relock with the failed relock) are now one task, `restart_calibration`, whose
arguments say whether the restart counts toward the limit and whether it is
remembered for the futile-recalibration test. Yosys's equiv_simple and
equiv_induct (five steps), run on the sequencer with the new bound before and
after the task, proved 176 of 180 equivalence cells. The other four are cp_en, force_en, detect_enable and lock,
which the task now also drives in CHECK and in relock to the value that they
already hold in every state reachable from reset, which induction from an
arbitrary state cannot show. Every case of the bench gives the same result
before and after.

## Write during the trim

`write_during_trim_band` fails since the tables were regenerated, and is a
listed miss. A write during the trim moves the target 0.6 of a band step above
band 15. CHECK compares the new target with the kept count against the band
search's half step of 5 counts, and the kept count is a whole count: band 15
reads 1859 counts for 1858.3, so the target lies 4.99 counts away and the loop
closes on band 15 at 0.59 VDD instead of restarting for band 16. The case
passed on the previous tables, where band 15 read 1858. Band 15 moved by only
0.02 MHz, so the change is the phase at which the window starts, which the
earlier cases set.

The target lies 0.1 of a band step from the midpoint between bands 15 and 16,
and one count is about 0.1 of a band step, so the case sits at the resolution
of the count. We tried CHECK against half the measured step to the band that
the search measured beside the kept one, in place of the fixed 5 counts. Band
14 read 1849, so the step read 10 counts and the half step stayed at 5, and the
case still failed. We did not keep that change. Lock within the window is what
the sequencer promises for a write resolved at CHECK, so the RTL is unchanged.
A margin of 4 counts at CHECK would restore the nearest band here, at the cost
of restarts for writes that the window holds.

## Totals and CPU time

`signoff sim signoff/kakariki.toml logic` runs 118 cases with 437 checks:
116 pass and two are listed misses, so `failures = 0` and both logic rows are
met. The reset test still reads `unknown_outputs = 0`. The bench took 289 CPU s
in place of 87 s. The build of logic_tb takes about 175 s of it, its run 83 s,
dsm3_tb 26 s and the reset test 6 s. One build with Verilator's slow-path code
compiled at -O0 took about as long (183 s, beside another run on the core), so
the flags stay.

## On the band tables of the regulated bias

The band tables were regenerated from the characterisation at tt, ss and ff
once the oscillator's tail took the swing-regulated bias (tt and ss read the
same tables as before, ff moved). On them the logic bench (`signoff sim
signoff/kakariki.toml logic`, 118 cases, 437 checks) passes both cases that
had been listed as misses, so their rows left `signoff/pending`:

- `bound_ff_low` passes with its four checks on the new ff table. We did not
  trace which of the table's terms moved it, so the bound's margin at ff is
  not known.
- `write_during_trim_band` passes with its check. The case sits within one
  count of the half step, so a later table can move it again.
