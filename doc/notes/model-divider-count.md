# Model divider miscounted its ratio

## What failed

The first phase-domain oscillator integrated f / N into the divider phase,
with N from the modulator's P and S through a dac_bridge latched at the
divider edge. Open-loop runs at 1 ns steps (modulator alone, N = 29,
K = 45056, 100 us) counted 29.12 and 29.88 oscillator periods in cycles that
loaded 29 and 30, and the mean ratio was 1.6e-3 low. Moving the ratio change
into a smooth window of the divider cycle and integrating f / N_eff with
idt() still read 28.996 for a constant N = 29 and left the mean 1.5e-2 low.

## Cause

Three effects added up:

- The bridge passes an edge up to one time step late, so each change of N
  acts for a random part of a step at the wrong ratio. The error does not
  cancel and walks the phase.
- The trapezoidal rule's error in integrating f / N_eff, whose integrand
  depends on the phase itself, has one sign and grows with (N - mean)^2.
- ngspice's tolerances are relative to a node's value, and the phases grow to
  thousands of cycles, so a nonlinear phase node stops iterating far from its
  solution.

## Fix

phase_vco no longer integrates f / N. It solves nmid (phase) + E = oscillator
phase in place, where E adds (N - nmid) over a window of each cycle. The
window is (1 - cos)^4, zero where P and S change (the divider's modelled
falling edge at 0.70 of the cycle), and its integral is in closed form, so no
quadrature enters the count. Finished cycles enter through a smooth carry
whose rise lies where N is stable. Every node in the equation stays within a
few cycles: the unknown is the divider's lead on a fixed ramp, and whole
cycles move to a wrap node that stays constant in lock.

With the oscillator at exactly the ratio times fref, the model's count less
the modulator's loaded ratio averages -1.8e-5 a cycle over 12,398 cycles at
1 ns steps, and 3.5e-6 at 0.5 ns (open-loop runs, modulator alone). With the
oscillator 0.75 % away from it the average is 7.7e-5.
