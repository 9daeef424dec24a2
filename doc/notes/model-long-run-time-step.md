# Model run stopped on a time step

## What failed

The model bench first ran every logic case in one transient: cold start at
N = 29, the reference outage, the two held-pump errors, then writes of N = 28
and N = 30, each followed by a new calibration. At tt it stopped at 1.299 ms,
at the write of N = 30, with "Timestep too small" on `implicit_equation_5` of
the oscillator instance, after 22 to 24 minutes of CPU. Every figure after the
first lock was lost with it, and a short run that pushed the divider phase to
the same value did not fail.

## Cause

The cause is not found. What the runs show:

- The failure follows a write that moves the mean ratio in a locked loop.
  The split bench's steps deck (`signoff sim signoff/kakariki.toml model`,
  model on blocks characterised from the schematics) stopped at tt and at ss
  at exactly 0.489828 ms, with "Timestep too small" on
  `implicit_equation_6` of the oscillator. That is the instant at which the
  register data bits of the first +0.25 step switch, 4 ns before the
  write's reference edge, while the mean ratio has begun its smooth move.
  The rewrite of the unchanged ratio 1.6 us earlier, with the same kind of
  data edges and no move, ran through.
- Cold starts that keep the mean ratio constant ran through at tt: N = 29
  with the outage and both held-pump errors (0.78 ms), N = 28 and N = 30.
- A 12 us run that writes the same +0.25 step during calibration, 8 us after
  reset, did not fail.
- The "singular matrix" warning on the divider's lead node is printed by the
  operating point of every model deck, readback included, and is cleared by
  gmin stepping. It is not the failure.

The numbering of implicit equations changed when the oscillator phase gained
two integrators, so `implicit_equation_5` before and `implicit_equation_6`
now are probably the same integral. Under an ordering of the module's
integrals with the nested derivatives last, both are the derivative of the
divider's cycle carry. This was not confirmed.

## Changes made

- The oscillator phase was `idt(f)` of the absolute frequency, about 4.8e6
  cycles at 1.3 ms, so its tolerances scaled with it. It is now its lead on a
  ramp at centre0 times fdiv, kept within one cycle, with whole cycles moved
  to a second integrator that is constant in lock. The output node still
  carries the whole phase for the readback's cycle count, but no integrator
  holds it. This did not remove the failure.
- The bench runs independent decks, each from reset: cold start at N = 29
  with the outage and monitor cases, cold starts at N = 28 and N = 30 for the
  in-lock flags, and the ratio steps from a lock low in the window. The mean
  ratio is constant in every cold start. Three decks run at a time, so the
  failing steps deck costs only its own figures.

At tt the cold start at N = 29 with its cases took 8.1 minutes of CPU,
against about 17 minutes a millisecond in the single transient, and the cold
start at N = 28 took 5.3 minutes.
