# Settling at ff: the model's own frequency wander

## What failed

The model bench gave settle_us = 17.2 at ff against the 10 us limit, while tt
and ss gave 5.5 and 8.0 us. Its third step (+0.25, written 0.5 of a monitor
window after the rewrite) brings the 128-cycle running mean of the output
within 50 kHz about 5 us after the write, but the mean leaves the band again
for about 0.1 us, 17.1 us after it. The records are those of
`signoff sim signoff/kakariki.toml model --corner C --out build/work/model3/C`
(model on blocks characterised from the schematics, steps deck in
build/work/model3/C/spec/model/C/steps).

## Cause

The late excursion is not part of the step response. Read again from the same
records (build/work/S/wander.py), the running mean wanders by about 15 kHz rms
at every corner once the step is over, and its peaks reach the tolerance:

| Steps deck, 7 us after each write to the end of its interval | tt | ss | ff |
|---|---|---|---|
| rms of the running mean less the target (kHz), three steps | 14.7, 11.0, 15.6 | 15.0, 26.4, 14.5 | 16.4, 16.9, 15.4 |
| Largest departure (kHz) | 48.8 | 96.6 | 58.6 |

So tt passed by a margin of 1 kHz and ss's 8.0 us is the same wander. The
quiet stretch of the cold start at N = 29 (build/work/model3/C/spec/model/C/cold29,
read by build/work/S/quiet.py) shows 16 to 19 kHz rms as well. The jitter
budget's own loop (model/budget.py, the modulator's bit-exact sequence
through the sampled loop with the same blocks) gives only 4 to 7 kHz for the
same running mean. In that quiet stretch at ff the model's output frequency
has a floor of 490 to 710 Hz²/Hz from 60 kHz to 1 MHz, where the budget's
loop has 0.01 to 1.1 Hz²/Hz (build/work/S/psd_compare.py). The wander is
therefore white frequency noise of the model itself, not the modulator's
shaped noise.

The floor belongs to the solver's largest time step. A 40 us closed-loop deck
at the ff cold-start lock point (modulator alone, band 17, icode 17,
build/work/S/floor.py, folders build/work/S/floor/ff_LABEL) gave:

| Largest time step | Floor, 0.06 to 1 MHz (Hz²/Hz) | Running-mean rms, largest (kHz) |
|---|---|---|
| 1 ns, as in the bench | 1100 to 2900 | 31.1, 90.7 |
| 1 ns with xtrtol=1 | 500 to 1200 | 21.6, 80.8 |
| 0.7 ns | 3 to 4 | 7.5, 24.2 |
| 0.5 ns | 1.1 to 1.4 | 7.4, 25.6 |
| 0.25 ns | 0.4 to 1.3 | 7.4, 25.4 |

At 1 ns the time grid holds exactly eight points a reference period. We take
the floor to be count errors of the divider equation that stay correlated
with the slowly moving divider phase on that grid. In the bench's open-loop
readback record (1 ns step) the counted ratio less the loaded one, averaged
over 128 and 512 cycles, falls as white errors of about 3e-3 cycles rms a
divider cycle would. The
mechanism was not traced inside the simulator. A relative tolerance of 1e-5
was tried as well, and it stopped the deck at 2 ns with "Timestep too small"
on the oscillator's `implicit_equation_6`.

## Attempts

Each attempt was judged by the bench's own rule (settle_time over a 128-cycle
running mean, 50 kHz). Short decks (build/work/S/short_step.py, folders
build/work/S/short/C_LABEL) start in lock at the steps deck's low ratio, with
the modulator alone and the code that the trim sets, and step +0.25 or -0.25
once at 4 us. They ran at a largest step of 0.5 ns. All figures are from the
model.

| Attempt | Change | tt up, down (us) | ss up, down (us) | ff up, down (us) |
|---|---|---|---|---|
| as built, for reference | none | 5.38, 5.54 | 6.33, 6.72 | 4.51, 4.50 |
| 1. faster zero | C1 87 to 70 pF | 4.62, 4.60 | 5.46, 5.53 | 3.74, 3.88 |
| 1. slower zero | C1 87 to 100 pF | 6.05, 6.10 | 7.05, 7.17 | 5.03, 5.23 |
| 2. third pole lower | R3 17 to 27 kohm | 5.37, 5.35 | 6.33, 6.53 | 4.51, 4.42 |
| 3a. model's largest step | 1 ns to 0.5 ns, steps deck itself, three steps | stopped, see below | stopped, see below | 4.556, 4.576, 4.672 |
| 3b. model's largest step | 1 ns to 0.7 ns, steps deck itself, three steps | 5.594, 5.532, 5.330 | 6.546, 6.868, 6.532 | 4.556, 4.580, 4.676 |

- Attempt 1 moves the zero. It shifts the step response by under 1 us either
  way and leaves the wander alone, so it does not address the failure.
  C1 at 70 pF also raises the worst peaking from 0.86 to 1.06 dB, margin that
  the random-jitter row's filter change needs at ss.
- Attempt 2 is the random-jitter row's filter change. It leaves settling where
  it was and lowers the wander's peaks by 2 to 5 kHz. The steps deck at
  0.7 ns with this R3 gives settle_us = 6.530 at ss and 4.564 at ff (folders
  build/work/S/steps/ss_r27k_max07 and ff_r27k_max07).
- Attempt 3 is the fix for the cause. The bench's steps deck was run on each
  corner's recorded characterisation with only its largest step changed
  (`build/work/S/full_steps.py C LABEL STEP`, folders
  build/work/S/steps/C_LABEL). At 0.5 ns it gave settle_us = 4.672 at ff
  (7.2 min of CPU) but stopped at tt (0.504582 ms) and at ss (0.519316 ms)
  with "Timestep too small" on `implicit_equation_6`, within 6 ns of a
  write's reference edge, which is the failure of the note on the model's
  long-run time step. At 0.7 ns the deck ran through at all three corners in
  5.0, 5.4 and 6.0 min of CPU, with every step settled, lock held, the band
  kept and no monitor flag: settle_us is 5.594 (tt), 6.868 (ss) and 4.676
  (ff).

## Where it stands

The settling row at ff fails on a fault of the model, not of the loop. With
the wander removed, the loop as built settles in 5.6, 6.9 and 4.7 us at tt,
ss and ff in the steps deck itself. The steps deck should run at a largest
step of 0.7 ns. The evidence is one run a corner, and 0.7 ns is not known to be safe
for every characterisation, because the nested derivative of the divider's
carry in phase_vco can still stop the solver at a step that places a
breakpoint badly, as 0.5 ns did. The other decks of the bench keep 1 ns.

The specification's wording ("settles to within 50 kHz in 10 us") was read
against the bench's rule, and the rule was not changed. The output's
frequency averaged over one reference period swings by about 420 kHz rms
at ff in lock, so some average is needed, and 128 cycles (1.02 us) still
resolves a transient of 5 us.

## Adopted

The steps deck of the `model` bench now runs with a largest step of 0.7 ns.
With that and R3 at 27 kohm, the bench gave settle_us 6.53 at ss and 4.67 at
ff from the model (`signoff sim signoff/kakariki.toml model --corner ss` and
`--corner ff`, build/work/me/model_ss and model_ff). tt was not rerun before
CI.

Later: with the split varactor the steps deck stopped just before a write at
0.7 ns at tt and ss; a stopped run is run again with its writes moved by a few
nanoseconds (doc/notes/model-steps-time-step.md).
