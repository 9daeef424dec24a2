# Transistor run stopped again at once after resume

## What failed

The `loop` bench's transistor run pauses once the divider has run six periods,
moves the reference and resumes. The first version ended right after the pause:
the log showed the stop condition met a second time and "tran simulation
interrupted", and the bench then found too few divider edges.

## Cause

ngspice keeps a `stop when time > T` condition after it has fired, so `resume`
met it again at the first time point.

## Fix

The control script runs `delete all` before `resume`. A short deck of a pulse
source and an RC, paused, altered and resumed, confirmed that the new pulse
phase and the enable ramp take effect after the pause.
