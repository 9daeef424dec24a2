# CI runs

Whole CI runs (`.ci/run` on a clean clone with an empty HOME), newest first.
The README gives the last one's time by bench.

## Commit 7513401

A second clean-clone run, with the shared folder copied beside the clone so
that signoff also compared the lock, took 67 minutes of wall time and
user 21,448 s, system 220.26 s on 8 cores. It ended SIGNOFF PASS for both
configurations, the lock comparison among the passed checks. The README's
tables stay those of commit 4e2c817, whose benches this commit does not change.

## Commit 4e2c817

On 8 cores it took 69 minutes of wall time and 385 CPU minutes (user
22,868 s, system 230 s, from `/usr/bin/time -v` around `.ci/run`, with an
empty HOME). A model bench run at ff_passive ended in its second minute, and
nothing else of ours ran beside it after that. Benches that did not change
took 30 to 45 % more CPU time than in the run of commit f73746f (the `loop`
bench 125 minutes against 88, `vco` 28.2 against 18.7, `divider` 41.7
against 32.9), for no cause that the run shows. The `model` bench took 68
minutes against 32.1, its new sweep across the write bound included.

It ended SIGNOFF PASS for both configurations, with all five planted faults
caught. `peaking_sweep` read 1.019, 1.329 and 1.101 dB at tt, ss and ff.

## Commit f73746f

On 8 cores with nothing else running it took 52 minutes of wall time and 271
CPU minutes (user 16,076 s, system 187 s, from `/usr/bin/time -v` around
`.ci/run`). `make signoff` ran the synthesizer's configuration on four jobs
and the prescaler's on one beside it, and `make test` no longer ran the logic
bench, which runs once under signoff. The README's table gives the CPU time of
each bench: the `loop` bench took 1,784, 1,661 and 1,824 CPU s at tt, ss and
ff, 88 of the 271 minutes.

It ended SIGNOFF PASS for both configurations. Every row was met at every
corner, vcobuf_swing at ff among them (0.532 V, on the swing-regulated bias).
All five planted faults were caught:

| Fault | Row that failed | Figure with the patch |
|---|---|---|
| cp_dummy_phase | cp_enable_charge | 83.1 to 108.9 % at tt, ss and ff against 10 % |
| cp_trim_weights | bandwidth_trim | 1.095 MHz at tt against 1.5 to 3 MHz |
| lock_detect_dn_clock | logic_bench | 5 failures |
| swallow_p_bits | swallow_ratios | 6 wrong periods at tt, ss and ff |
| prescaler_q2n_via (layout) | lvs of signoff/prescaler.toml | caught |

The CPU time is still over the 240 minutes that a 2-core machine allows, and
is listed in `signoff/pending`.

## Commit 7226080

On 8 cores shared with other bench runs, it took 61 minutes of wall time and
348 CPU minutes (user 20,648 s, system 216 s, from `/usr/bin/time -v` around
`.ci/run`). The README's table gives the CPU time of each bench. Under that
load each ngspice run took some 1.5 to 1.7 times the CPU time that the same
run took on a lighter machine: the `loop` bench read 6,652 CPU s over its three
corners here, against 3,898 s in runs of the same code one corner at a time
(doc/notes/ci-time-loop.md).

It ended SIGNOFF PASS for the prescaler and SIGNOFF FAIL for the synthesizer.
Every row was met at every corner apart from vcobuf_swing at ff (0.3933 V
against 0.4 V, doc/notes/buffers-bias-cell-swing.md), which is now listed.
Four of the five planted faults were caught, the new pump-trim fault by the
`trim` bench (bandwidth 1.094 MHz). The pump's dummy-driver fault was not: the
`cp` bench's held mismatch read 0.098 % with it as without it, because the
redrawn pump's dummy switch no longer changes the held currents. The
switched mismatch that the same deck prints moved from 7.4 to 29.3 % at ff,
but no row reads it.
A run of `signoff sim signoff/kakariki.toml cp_enable --corner tt` on a copy
with the patch read cp_enable_charge at 85.0 % against 10 % (5.5 % without
it), so the fault now names that row.

## Commit d504eda

On 8 cores beside two whole-loop runs (`make loop-full`, tt and ff, one core
each; ff was stopped 48 minutes in), it took 6,295 s (105 minutes). It ended
SIGNOFF PASS for the prescaler and SIGNOFF FAIL for the synthesizer. At tt and
ss the `model` bench's steps deck stopped before a write, ran through again
with its writes moved by a few nanoseconds, and the bench printed the stopped
run's ngspice message, so signoff voided those two runs and took no model
figure from them (doc/notes/model-steps-time-step.md). Every other row was
measured at every corner and met, apart from static phase at ss (57.8 ps,
listed). The loop bench read locked = 1 at tt, ss and ff, and the three
planted faults were caught.

The CPU time set the run's length. The machine was saturated until the `loop`
bench ended, and the flow, the block benches and the planted faults took the
last minutes. The largest parts were the `loop` bench (about an hour of CPU a
corner: the band fit, then the transistor run, the settling run and the
model's characterisation side by side), the `pfdcp` bench's 33 runs, the
`model` bench (about 35 CPU minutes a corner), the `vco` and `divider`
benches, and the flow's detailed routing (about 40 CPU minutes).

## Commit c107c62

On 8 cores beside one whole-loop run, it took 6,325 s.

## Later runs that did not land

A CI run on a 2-core machine stopped at its 7,200 s limit during `make
signoff`, after `make test` had passed. The third design review measured a
clean-clone run of a later state at 49.9 minutes alone on 8 cores, 358 CPU
minutes in all. Both led to the
cuts of CPU time recorded in the `ci-time-*` notes.
