# Model phases lost their starting values

## What failed

A model run started with the reference 300 ps ahead of the divider read a
first detector error of -75 ps. The saved reference phase was 0.0375 cycles
at t = 0 and 0.125 cycles 1 ns later, where 0.1625 was due. Once the
oscillator's divider equation followed the written ratio through a node, an
open-loop run put the divider 0.11 cycles late within the first time step.

## Cause

OpenVAF's idt(x, ic) gives ic in the operating point only, and the transient
starts the integral from zero, so an offset put in as ic is dropped at the
first time step. A ddt() inside an idt() also takes its first step from zero
rather than from the operating point. A four-line module showed it:
idt(ddt(V(a)), 0) with V(a) held at 1 V reads 0 in the operating point and
1 V after the first step.

## Fix

The pump adds the reference's offset outside the integral,
idt(fref run, 0) - fref delay. Every quantity differentiated inside an idt()
in phase_vco has its value at t = 0 taken off (centre0 for the mean ratio,
carry0 for the cycle carry), and the divider starts at phase 0.72, where
neither the window nor the carry moves while the first ratio is loaded. The
same open-loop run now starts from the offset that was set.
