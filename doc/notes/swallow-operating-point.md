# swallow: no DC operating point for the dynamic flops

## What failed

The first transient of the draft counter netlist (exploratory ngspice run at tt, P = 8, S = 1, supplies applied as DC sources) stopped before time zero with "Transient op failed, timestep too small". No waveform was written.

## Cause

Every flop holds state on floating nodes (X, Y and O of each true single-phase clock stage) and the counter feeds back on itself. With the clock at a static level there is no unique DC solution, and the Newton iteration of the operating point does not converge.

## Fix

The testbench skips the operating point (`tran ... uic`) and ramps both supplies from 0 V to vdd over 1 ns before the clock starts. Every node then starts at 0 V and the flops settle into whatever state the ramp leaves. This is also the start-up case that the counter has to survive, so each fixed-ratio run now checks start-up as well: periods are judged only after an allowance of two div periods (2 P clk cycles). With this change all nine runs of the swallow testbench complete at tt, ss and ff.
