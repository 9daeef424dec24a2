# Whole transistor loop after the pump's enable fix

## What was run

`make loop-full CORNER=tt LOOP_STOP=1.6e-6` and the same at ss, at commit
04b654e (the pump keeps its bias while disabled, and the oscillator's tail
gate is filtered), with the stop time taken from the target's `LOOP_STOP`
variable. Every analog block is transistors from the schematics and the
modulator runs through d_cosim. The runs start from the preset band and
vtune with the pump off, place the reference about 300 ps ahead of the
divider's mean phase at a pause and enable the pump, then run to 1.6 us.
Both ran side by side on a shared machine, one core each.

| Figure | tt | ss |
|---|---|---|
| Band, preset vtune (V), Kvco at it (MHz/V) | 16, 0.557, 85.3 | 17, 0.539, 86.5 |
| First detector error after enable (ps) | 430.4 | 424.2 |
| Mean error of the last 128 cycles (ps) | -212.0 | -132.2 |
| Difference of their halves' means (ps) | 55.8 | 31.6 |
| locked | 0 | 0 |
| CPU time per simulated us (s) | 7,131 | 6,843 |
| CPU time of the run, wall time (h) | 3.2, 3.4 | 3.1, 3.3 |

The lock transients are `doc/plots/lock_transient_tt.png` and
`doc/plots/lock_transient_ss.png`.

## What they show

- The stall and the overshoot that the first loop showed are gone. At tt vtune
  moves at once after enable, settles within about 0.4 us and then stays flat
  near 0.45 V, about 0.1 V below the preset.
- The loop does not lock by the criterion, because it settles to a mean
  detector error of about -210 ps at tt and -130 ps at ss (the divider
  leading), not to zero. With vtune flat, the pump's net charge is zero at that
  offset, so something takes about Icp x 210 ps / 8 ns, some 4 uA, from the
  filter at tt, or the divider's mean phase at the detector differs from what
  the pump sees. The ten-cycle transistor run and the settling run in the `loop`
  bench are too short or too idealised to show a static offset of this kind.
- The first error is about 430 ps, not 300 ps. The oscillator starts about
  10 MHz below its settled frequency because its filtered tail gate is lifted
  by the tank's start from the operating point (see the note on the tail
  filter), and the reference is placed from the divider's phase before that
  drift is over.

## Still open

The cause of the static offset is not found. Candidates to check, cheapest
first: DC current into vtune from the varactors with the tank swinging (the
MOS varactor with rfmode on an AC-coupled gate), leakage of the preset's
transmission gates and of the pump's output with the real swing on vcp, and a
mean delay of div that depends on the modulus pattern (review finding L4). The
first is a short transient of the vco cell with vtune held by a source,
reading its mean current. The whole loop stays listed as not locked at tt and
ss in `signoff/pending`.
