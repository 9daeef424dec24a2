# Model run stopped on a time step

## What failed

The model bench first ran every logic case in one transient: cold start at
N = 29, the reference outage, the two held-pump errors, then writes of N = 28
and N = 30, each followed by a new calibration. At tt it stopped at 1.299 ms,
at the write of N = 30, with "Timestep too small" on `implicit_equation_5` of
the oscillator instance, after 22 to 24 minutes of CPU. Every figure after the
first lock was lost with it, and a short run that pushed the divider phase to
the same value did not fail.

After the bench was split into independent decks, the steps deck
(`signoff sim signoff/kakariki.toml model`, model on blocks characterised from
the schematics) stopped at tt and at ss at exactly 0.489828 ms, with
"Timestep too small" on `implicit_equation_6` of the oscillator. That is the
instant at which the register data bits of the first +0.25 step switch, 4 ns
before the write's reference edge, while the mean ratio has begun its smooth
move. Without settle_us the bench exited 1, so every model row read "not
measured".

## Cause

`implicit_equation_6` is the rate of the divider's cycle carry, the nested
`ddt(carry - carry0)` in the integrand of `finished`. A 0.3 us run of the
modulator deck that saved every node showed it: unknowns 0 to 5 carry the
values of the nodes swing, finished, moved, wrap, turns and turned, unknown 6
held 4.36e7 per second (the rate of carry) and unknown 7 the rate of the mean
ratio.

Each nested derivative is an unknown of its own, and Newton tests it against
the relative tolerance times its value plus a small absolute tolerance. The
rate of carry peaks near 3e8 per second and is exactly zero over the flat part
of every cycle, and it rises from zero at the carry's start (phase fraction
0.88). Both failures sat just past that point, at fractions 0.915 and 0.9.
There the test is left with the absolute tolerance alone, while the rate is a
change of carry (about 6e4 cycles by 0.49 ms) over a step that a breakpoint
has made short. We take this to be the mechanism. It was not traced inside
the simulator.

The write and the move of the mean ratio are not needed for the failure.
They only placed a breakpoint at the wrong phase of a cycle in the one run
that met it (see the gear run below).

## What was tried

Runs at tt, on blocks from one tt characterisation, one ngspice process at a
time:

| Run | Result |
|-----|--------|
| Modulator alone from a preset lock, +0.25 move of the mean ratio, data-like edges 4 ns before the write, start phase moved by 61229 cycles so that the nodes hold their values at 0.49 ms | ran through, 2 s of CPU |
| The same with the reference 0.97, 1.3 and -1.3 cycles ahead of the ramp, so that the reference sits near or on the point where the cycle wraps | all three ran through |
| The same with the oscillator fixed 0.12 % low, so that wrap moves all the time (30 us) | ran through |
| Steps deck with `.option method=gear` | stopped at 0.196258 ms, in the band search, on `implicit_equation_6` |
| Steps deck, both nested derivatives taken per divider period (`fdiv * ddt(x / fdiv)`) | ran through to 0.5636 ms, 4.8 minutes of CPU |

No short reproduction was found, so each change was tried on the steps deck
itself. A maximum step held near each write and latching P and S on the
divider's falling edge were not tried, because the scaling was enough.

## A second fault behind the first

Once the steps deck ran through, its record was refused by the settling
measurement as "not uniformly sampled". The deck stopped at 0.5635584 ms,
which is not a whole number of 2 ns output intervals, so the last interval of
the interpolated record was 2.4 ns. The bench would have lost settle_us for
that reason alone.

The first step was then still printed as unsettled at every corner, as the
whole span of 14.746 us. Its interval ended at the next write, and the
running mean of 128 reference cycles is centred, so the means of its last
0.5 us took in the start of the next step. Each step is now judged until one
span before the next write, which still leaves more than 13 us after the step.

## Changes made

- The oscillator phase was `idt(f)` of the absolute frequency, about 4.8e6
  cycles at 1.3 ms, so its tolerances scaled with it. It is now its lead on a
  ramp at centre0 times fdiv, kept within one cycle, with whole cycles moved
  to a second integrator that is constant in lock. The output node still
  carries the whole phase for the readback's cycle count, but no integrator
  holds it. This did not remove the failure.
- The bench runs independent decks, each from reset: cold start at N = 29
  with the outage and monitor cases, cold starts at N = 28 and N = 30 for the
  in-lock flags, and the ratio steps from a lock low in the window. Three
  decks run at a time, so a failing deck costs only its own figures.
- Both nested derivatives in phase_vco are taken per divider period, so the
  unknowns are of order one and the absolute tolerance has a useful size.
  This removed the failure in the steps deck at tt.
- Every deck runs to a whole number of output intervals.
- Each settling interval ends one running-mean span before the next write.

## Results

The model bench (`signoff sim signoff/kakariki.toml model --corner C`, runs in
build/work/model3/C, model on blocks characterised from the schematics) ran
every deck through at tt, ss and ff, and the bench itself exited 0. It ran
before the last change above, so its settling figures still carry the first
step's lower bound. The same steps records, read again with the new
intervals, give the figures in the last two rows.

| Figure | tt | ss | ff |
|--------|----|----|----|
| steps deck, CPU minutes | 5.3 | 5.3 | 5.6 |
| settle_us as printed by the bench | 14.746 | 14.746 | 17.226 |
| settling of the three steps, new intervals (us) | 5.450, 5.530, 5.364 | 7.140, 8.006, 8.040 | 5.014, 4.668, 17.226 |
| settle_us, new intervals | 5.530 | 8.040 | 17.226 |

At ff the third step is within 50 kHz about 5 us after the write, but the
running mean of 128 cycles wanders and leaves the band again for about 0.1 us,
17.1 us after the write. The modulator's share of the jitter budget is also
highest at ff (1.51 ps, against 1.07 ps at tt).

With identical blocks at tt, the scaling moved the readback's edge offset from
39.1 ps to 47.9 ps and the mean ratio error from 1.1e-5 to 0.7e-5, while the
readback error stayed at 0.44 ps. Both offsets follow the small drift of the
counted ratio over the 200 us run, which the tolerances of the count probably set.

At tt the cold start at N = 29 with its cases took 8.1 minutes of CPU,
against about 17 minutes a millisecond in the single transient, and the cold
start at N = 28 took 5.3 minutes.
