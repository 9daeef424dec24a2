# Loop bench CPU time

The `loop` bench (default path, not `--full`) reads the band and the band's fit from oscillator runs with the real dividers, measures the varactor and the filter, and then runs four things side by side: the settling run (transistor detector, pump, bias, preset and filter around the behavioural oscillator and divider, 2.03 us at a 20 ps maximum step), the transistor run (every block, ten reference cycles after the reference is placed, 184 ns at 5 ps), the block runs of the model, and at tt the logic's gate-level power. The model's step response is then compared with the settling run.

In the reference run of commit 1de96c1 at tt the bench took 2,191 s of CPU:

| Part | CPU (s) |
|---|---|
| transistor run | 914 |
| settling run and its short start run | 641 |
| oscillator runs: 10 of the bench's own with the dividers, 28 of the model's band table with 150 fF stand-ins | 511 |
| pump (held currents and pulse charges) | 49 |
| preset (output and 12 settling runs of 40 us) | 13 |
| logic power and the bench's Python, not counted by the bench | 62 |

## What we changed

- The model no longer runs its own characterisation. Its tank is fitted (kakariki/tank.py, cubic in vtune, quadratic in band) to the nine readings the bench takes anyway: the band search at 0.6 V (bands 16, 24, 20, 18 and 17 at tt) and the chosen band at 0.3 to 0.9 V. These are taken with the real dividers on vcobuf, as the settling run's stand-in is fitted, so the model and the stand-in now share their oscillator data. The pump's held currents, the filter's two-port fit and the preset's taps still come from the characterisation's own functions. The pump's pulse charges and the preset's settling runs fed nothing in the model's step and are gone. The fit's worst error over the readings is printed as model_tank_residual_mhz (0.38 MHz at tt).
- The oscillator readings of the band search and fit take 15 ns runs read from 9 to 15 ns (22 cycles) instead of 20 ns runs read from 10 to 20 ns. The `--full` path and the characterisation keep the old window.
- The oscillator, varactor and transistor decks of the default path use ngspice's KLU solver. The settling run keeps Sparse 1.3, because its 1,248 equations take 0.45 s to factor against 12.3 s to load the devices over a 40 ns slice, so KLU cannot gain there.
- bench_cpu_s is now the CPU of the bench's process and all its children once every thread has ended, so it includes the logic's gate-level tools and the Python. Their share is printed as other_cpu_s. The model's step takes 0.2 s, which the old format rounded to 0.

## What we measured and kept

- The oscillator's frequency still creeps up as its tail filter settles. Over the tt readings of the reference run, a window of 5 to 9.5 ns reads 0.2 to 1.5 MHz below the 10 to 20 ns window, and the band's fit then gives vlock 11 mV higher and Kvco 1.7 % lower. The window of 9 to 15 ns reads 0.1 to 0.5 MHz low and moves vlock by 3.7 mV and Kvco by 0.7 %. The whole transistor deck runs 14 MHz above the fit anyway, because of its 100 Mohm shunts.
- KLU on the transistor deck of the reference run (tt) gave every printed figure within 0.1 fC and 0.1 ps of Sparse, and the same analog power, and 47,599 time points against 47,617. Under Sparse that deck spent 665 s loading the devices, 44 s factoring and 16 s solving (`rusage all`), so the solver can save little. The first 40 ns of the deck, run under both solvers side by side, took 116.9 s with KLU and 123.8 s with Sparse (6 % less), and an oscillator deck with the dividers took 24.2 s against 26.9 s (10 % less), its frequency moving by 0.01 MHz.
- A larger maximum step in the settling run moves its figures. At tt, against the 20 ps run of the reference commit:

| Maximum step | CPU (s) | first error (ps) | mean (ps) | drift (ps) | ratio error | step_error_pct |
|---|---|---|---|---|---|---|
| 20 ps (kept) | 641 | 296.7 | -1.06 | 6.96 | 0.0006 | 14.95 |
| 50 ps | 282 | 300.3 | 2.42 | 9.08 | 0.0030 | 23.45 |
| 100 ps | 240 | 280.5 | 14.78 | 1.79 | 0.0107 | 58.95 |

  The ratio error grows as the square of the step, as the trapezoidal rule's phase error in the stand-in's quadrature divider does, and the time errors gain an offset of about 5 ps at 50 ps, which the step comparison reads as 8 %. The figures in this table come from the reference run's settling deck with its step changed and the reference run's model step.
- The settling run keeps its 2 us. The lock judgement reads the last 128 cycles, and on the tt run the drift between the window's halves still swings between 1 and 15 ps for windows ending between 1.2 and 1.65 us, failing its 10 ps limit at 1.26, 1.33 and 1.65 us. Only from 1.7 us on does it stay near 2.5 ps.
- The transistor run keeps its 5 ps step and its 184 ns, and we did not run it at a larger step. A quarter of its steps sit at the 5 ps limit, so a larger one would save at most a quarter, but the characterisation found the oscillator 2.5 MHz lower at 5 ps than at 3 ps, an error that grows as the square of the step and would shift the divider by tens of picoseconds over the ten cycles. Its 184 ns are what the ten counted periods need after the reference is placed.

## Results

CPU is user plus system time of `signoff sim signoff/kakariki.toml loop --corner C` on the shared machine, schematic netlists. "Before" is commit 1de96c1, "after" is commit 5117241. The machine's load moves these times by up to a third: the settling deck, unchanged but for vlock, took 641 s in the reference run at tt and 466 s to 505 s in ours, and the transistor deck at ss took more after the change than before, under a heavier load. The parts we changed are the oscillator runs and the model's block runs.

| Corner, run | Total | Transistor | Settling | Oscillator | Pump, preset, coil, filter | Logic and Python |
|---|---|---|---|---|---|---|
| tt, before (reference run) | 2,191 | 914 | 641 | 511 | 62 | 62 |
| tt, before (our run) | 1,798 | 770 | 505 | 418 | 52 | 52 |
| tt, after | 1,314 | 627 | 466 | 161 | 15 | 44 |
| ss, before | 1,519 | 586 | 463 | 420 | 45 | 4 |
| ss, after | 1,381 | 668 | 528 | 169 | 13 | 2 |
| ff, after | 1,203 | 602 | 426 | 158 | 15 | 2 |

| Figure | tt before | tt after | ss before | ss after | ff after |
|---|---|---|---|---|---|
| band | 17 | 17 | 18 | 18 | 19 |
| vlock_v | 0.6224 | 0.6261 | 0.5731 | 0.5750 | 0.6174 |
| kvco_mhz_per_v | 95.54 | 94.90 | 94.80 | 94.17 | 92.48 |
| varactor_ff | 718.2 | 716.0 | 636.7 | 635.4 | 855.3 |
| locked | 1 | 1 | 1 | 1 | 1 |
| settling_drift_ps | 6.96 | 7.03 | 7.13 | 7.15 | 7.18 |
| count_errors | 0 | 0 | 0 | 0 | 0 |
| correction_ok | 1 | 1 | 1 | 1 | 1 |
| transistor_late_charge_ratio | 0.857 | 0.854 | 0.758 | 0.757 | 1.028 |
| transistor_early_charge_ratio | 0.840 | 0.840 | 0.689 | 0.690 | 1.013 |
| power_mw | 27.370 | 27.369 | | | |
| model_offset_mhz | -1.047 | -0.470 | -0.394 | 0.143 | -0.548 |
| step_error_pct | 14.95 | 16.04 | 10.38 | 11.21 | 13.64 |

The runs before at tt (reference and ours) printed the same figures. We did not run the commit before at ff.

step_error_pct carries noise of its own: the model's step run from a vtune 1 nV different gave 14.31 % instead of 14.95 % against the same settling run. Both models have a Kvco near 103 MHz/V at lock against the stand-in's 95 MHz/V, because the stand-in's quadratic cannot follow the varactor's S-shaped curve over 0.3 to 0.9 V, and that difference in bandwidth is most of the figure.

## Second round: the settling stand-in and the transistor run's start

The bench of commit c8126f9 took 1,486 s of CPU at tt (transistor run 711 s, settling run 513 s, oscillator runs 186 s, pump 18 s, the bench's Python and the logic's tools 57 s). We tried the two changes that looked most likely to cut it. Neither held the printed figures, so the bench keeps its settling stand-in, its 20 ps step and its 24 ns start.

### A divider stand-in that integrates its phase

In trial, the stand-in's quadrature pair was replaced by a phase accumulator: the divider's phase in turns is the charge on a 1 nF capacitor fed by fvco / N, div is cut from sin(2 pi turns), and a pulse source puts a breakpoint at tstart so that the first turn starts there at any step. The trapezoidal rule integrates such a phase exactly for a frequency that is linear over each step. The trial runs re-used the settling deck of the tt run of c8126f9 (its fit, vlock and varactor) with the bench's own start run, lock judgement and step comparison against that run's model step (schematic netlists):

| Stand-in, maximum step | Time points | CPU (s) | first error (ps) | mean (ps) | drift (ps) | ratio error | locked | step_error_pct |
|---|---|---|---|---|---|---|---|---|
| quadrature, 20 ps (the bench) | 106,253 | 513 | 296.7 | -0.97 | 7.03 | 0.0006 | 1 | 15.54 |
| accumulator, 20 ps | 106,260 | 752 | 300.3 | -1.76 | 7.35 | 0.0000 | 1 | 12.71 |
| accumulator, 50 ps | 48,836 | 395 | 303.0 | -3.94 | 11.26 | -0.0004 | 0 | 10.31 |
| accumulator, 100 ps | 32,725 | 351 | 303.4 | -6.30 | 7.69 | -0.0009 | 1 | 9.46 |

- The accumulator takes out the ratio error, as expected, but at 50 and 100 ps the mean still moves by 3 to 5 ps and the drift by up to 4 ps, as it did with the quadrature pair. At 50 ps the drift fails its 10 ps limit and the run reads unlocked. The error at the larger step therefore lies in the transistor detector and pump, not in the stand-in.
- The stand-in does not set the run's cost either. The stand-in with the modulator's kit buffers alone, 2.03 us at 20 ps, took 47.5 s with the quadrature pair and 46.3 s with the accumulator (102,636 and 102,647 time points).
- The CPU per accepted time point grows with the step (4.8 ms at 20 ps, 8.1 ms at 50 ps, 10.7 ms at 100 ps), because more steps are rejected and the transistor cells need more Newton iterations. Five times the step saves only about a third of the CPU.
- At 20 ps the accumulator moves step_error_pct from 15.54 to 12.71 % and the first error by 3.6 ps, for no saving, so we did not keep it. The 20 ps trial ran on a core shared with another process for most of its length, which is why its CPU reads high.

### The transistor run from 8 ns

The divider's edges start at 0.87 ns in the tt run of c8126f9 and its counts are regular from the first period (29, 29, 30, 29, 30, 28), so the oscillator and counters run long before 24 ns. Commit 2f0d91c started the averaged divider periods at 8 ns (ENABLE), which cut the transistor run from 184 to 168 ns and its time points from 47,627 to 43,530 (8.6 %). Its tt run (schematic netlists) printed:

| Figure | start at 24 ns (c8126f9) | start at 8 ns (2f0d91c) |
|---|---|---|
| transistor_late_error_ps | 202.4 | 265.5 |
| transistor_late_vcp_mv | 29.42 | 32.10 |
| transistor_late_charge_fc | 138.3 | 181.4 |
| transistor_late_expected_fc | 161.9 | 212.4 |
| transistor_late_charge_ratio | 0.854 | 0.854 |
| transistor_early_error_ps | -280.4 | -280.3 |
| transistor_early_vcp_mv | -79.63 | -82.37 |
| transistor_early_charge_ratio | 0.840 | 0.842 |
| transistor_analog_mw | 21.789 | 21.793 |
| whole_deck_offset_mhz | 14.087 | 13.433 |

Every row was still met and the charge ratios held, but the late half's errors and charges moved far beyond any noise. The modulator counts two fewer divider edges before the pump is enabled, so the checked cycles see another part of its sequence, and the drift estimate reads the oscillator 16 ns earlier in its start, which moved the reference by 29 ps (reference_start 7.926 ns against 7.955 ns). The change was reverted in commit a45c892. Moving the start needs the modulator to reach the enable in the same state, which its reset alone cannot give.

### The end of the transistor run

The count needs the eleventh divider edge after the enable, which falls at most 153 ns after ENABLE for any placement, so the run could stop at 178 ns instead of 184 ns and save 3 %. transistor_analog_mw is averaged from the enable to the end of the run, though, and on the waveforms of the tt run of c8126f9 it reads 21.801 mW to 178 ns against 21.789 mW to 184 ns. We left the stop where it was.

### Machine load

The settling deck of the tt runs of c8126f9 and 2f0d91c is the same deck and gave the same 106,253 time points and the same figures, but took 513 s and 690 s of CPU, under load averages of about 6 and 8 on the machine's 8 threads. CPU times in this round compare only runs made side by side, and time points are given where they can be.

### Results of the second round

The bench at the end of this round is that of c8126f9, with its corner runner moved into kakariki/. CPU is that of `signoff sim signoff/kakariki.toml loop --corner C` on the shared machine, schematic netlists. The final tt run was held to one core for its first ten minutes, beside the model bench on another, and to two after that. The other runs were not pinned.

| Corner, run | Total | Transistor | Settling | Oscillator | Pump, preset, coil, filter | Logic and Python |
|---|---|---|---|---|---|---|
| tt, c8126f9 | 1,486 | 711 | 513 | 186 | 19 | 57 |
| tt, 2f0d91c (start at 8 ns, reverted) | 1,896 | 841 | 690 | 267 | 24 | 74 |
| tt, 8881b69 (final) | 1,897 | 937 | 683 | 187 | 19 | 72 |
| ss, a45c892 | 1,573 | 732 | 598 | 225 | 18 | 0 |
| ff, a45c892 | 1,556 | 783 | 563 | 189 | 19 | 0 |

Every row was met at tt, ss and ff. The final tt run printed every figure exactly as the run of c8126f9, with the same time points (47,627 in the transistor run, 106,253 in the settling run), so its CPU differs from that run's only through the load, which had risen to a load average of 9 to 11 by its end. At ss and ff every figure of the table above matches the runs of 5117241, but for step_error_pct (11.91 % at ss and 12.95 % at ff), which c8126f9 moved by taking the model's tank fields from the characterisation, as it moved the tt figure from 16.04 to 15.54 %. The ff run counted 11 periods after the enable (transistor_count_periods), where tt and ss count 10. The model bench, which shares the corner runner, printed the same 97 figures at tt before the move (c8126f9, 753 s of CPU) and after it (8881b69, 512 s, a lighter load).

## Third round: a step held small around the edges

The clean-clone CI run of commit f73746f spent 618.6 s of CPU at tt on the settling run (106,243 time points) and 837.1 s on the transistor run. We tried to keep the 20 ps step only where the detector and the pump switch, and to let ngspice take larger steps in the rest of each reference period.

### What ngspice offers

- In the ngspice source, the maximum step of `tran` is copied into the circuit once when the run starts, and no command changes it later. A run stopped with `stop when time > t` and continued with `resume` keeps it, and snapshots (`snsave` and `snload`) do not work with XSPICE devices, which the stand-in and the modulator are. The run therefore cannot be split into slices at different steps.
- Breakpoints from a pwl source, or from an XSPICE model's breakpoint calls, are no better. At every breakpoint the transient routine (DCtran) drops to first order and cuts the next step to a tenth of the smaller of the last step and the gap to the next breakpoint. A breakpoint every 20 ps would give steps of about 2 ps and backward Euler over the whole window.
- What is left is the truncation error of an element on its own node. We added a 1 pF capacitor driven by a behavioural voltage, a 7.3 GHz sine under a raised cosine of the reference period, peaked 0.39 ns after the reference source's rising edge and raised to the power 8 (4 in one run). It is connected to nothing else. Its truncation error holds the step near 18 ps from about 0.5 ns before the reference edge to 2.3 ns after it, and lets the step grow to the maximum elsewhere. The sine must not sit at a multiple of half the reciprocal of the maximum step (5 GHz at 100 ps), because the samples then fall on its zeros and the step never shrinks.

### Figures

The trial decks are the settling deck of the CI run of f73746f at tt (schematic netlists) with the pacing element added and the maximum step changed. Their figures come from the bench's own lock judgement and step comparison, against that run's model step. The held vtune figure reads 0.01 mV in every row, because the script takes vlock as the deck rounds it. The bench prints 0.04 mV for the same waveform. Run by hand from a folder of their own, the decks first stopped at the first PSP device, because nothing loaded the kit's OSDI models. A .spiceinit that loads them fixed it.

| Run | Maximum step | Time points | CPU (s) | first error (ps) | mean (ps) | drift (ps) | ratio | ratio error | lock (us) | locked | step_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| unchanged deck, CI run | 20 ps | 106,243 | 618.6 | 296.7 | -0.20 | 7.36 | 29.3443 | 0.0006 | 1.136 | 1 | 14.63 |
| unchanged deck, rerun beside the accumulator runs | 20 ps | 106,243 | 672 | 296.7 | -0.20 | 7.36 | 29.3443 | 0.0006 | 1.136 | 1 | 14.63 |
| paced, power 8 | 100 ps | 55,903 | 626 | 271.4 | 12.59 | 1.97 | 29.3513 | 0.0075 | 1.152 | 1 | 49.91 |
| paced, power 8 | 50 ps | 78,171 | 723 | 304.2 | 1.12 | 6.74 | 29.3457 | 0.0019 | 1.144 | 1 | 20.49 |
| paced, power 4 | 100 ps | 76,845 | 724 | 300.5 | 6.22 | 3.07 | 29.3483 | 0.0045 | 1.152 | 1 | 32.27 |

The three paced runs ran side by side under a load average of 5 to 7, and the rerun of the unchanged deck ran later beside the two accumulator runs below, under a load average near 5.

- The pacing works as intended. With power 8 and 100 ps, the step stays at 17 to 22 ps from 7.5 ns to 2 ns of each period (counted from the reference source's rising edge) and near 27 ps at the reference's falling edge, and runs at 65 to 100 ps elsewhere. The run has 47 % fewer time points.
- The CPU does not fall in proportion. The unchanged deck, rerun under a similar load, took 672 s, so the paced runs at 100 ps saved at most 7 % and those at 50 ps cost more. ngspice's counters were kept for the unchanged rerun and for the accumulator runs below. The paced accumulator run at 100 ps rejected 17,383 steps against 1,154 for the same stand-in at 20 ps, as the step grows out of each window and is cut back at the next one, and took 4.5 Newton iterations per accepted point against 2.9. Every run spent 2.2 ms of CPU per iteration, almost all of it loading the devices, so the iterations, not the time points, set the CPU.
- Every figure moves. The ratio error grows with the time spent at the larger step (0.0075 with 70 % of the time outside the window at 100 ps), as the trapezoidal rule's phase error in the stand-in's quadrature pair does, and the time errors move with the stand-in's phase. Over the 250 cycles the paced runs' time errors differ from the unchanged deck's by 20 ps rms at 100 ps, 10.6 ps with the wider window and 4.0 ps at 50 ps.

### The paced step with the phase-integrating stand-in

To tell the stand-in's share from the transistor cells', we ran the same deck with the phase-integrating stand-in of the second round, at 20 ps and paced at 100 ps (power 8), each after its own short start run at 10 ps (reference start 31.6129 ns against 31.6098 ns with the quadrature pair). The two ran side by side with the unchanged rerun above.

| Stand-in, step | Time points | Rejected | Newton iterations | CPU (s) | first error (ps) | mean (ps) | drift (ps) | ratio error | lock (us) | step_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| quadrature, 20 ps (unchanged) | 106,243 | 1,162 | 310,154 | 672 | 296.7 | -0.20 | 7.36 | 0.0006 | 1.136 | 14.63 |
| accumulator, 20 ps | 106,263 | 1,154 | 310,273 | 661 | 300.3 | -1.12 | 7.21 | 0.0000 | 1.136 | 11.98 |
| accumulator, paced at 100 ps | 56,470 | 17,383 | 252,796 | 547 | 300.8 | -3.43 | 7.82 | -0.0008 | 1.136 | 11.52 |

- With the stand-in exact, the paced run still moves the mean by 2.3 ps and the ratio error by 0.0008, and its time errors differ from those of the accumulator at 20 ps by 4.2 ps rms (2.5 ps at most over the first 32 cycles). The first error and the lock time hold. The rest must come from the transistor cells at the larger steps outside the windows, where the filter settles after the pump has switched off and the reference and the divider fall (taken at about 28 ps and 70 to 85 ps). We did not separate it further.
- The accumulator at 20 ps moves the first error by 3.6 ps, the mean by 0.9 ps and step_error_pct from 14.63 to 11.98 %, as it did on the deck of c8126f9, so it is a change of the bench's figures on its own.
- The paced run saved 17 % of the CPU against its own stand-in at 20 ps.

None of these was kept. The bench keeps its 20 ps step and its quadrature stand-in.

## What is left

The settling and transistor runs are about 1,200 s of the 1,486 s at tt, and none of the candidates above brought the bench near 700 s without moving its figures. What remains open:

- A step held at 20 ps around each reference edge and larger elsewhere, set by a pacing element's truncation error, halves the settling run's time points but not its CPU, and moves its figures even with an exact stand-in (third round). Cutting the settling run's CPU needs fewer Newton iterations, not fewer time points.
- The transistor run could start at 8 ns if the modulator reached the pump's enable in the state it reaches now, or if the figures of the checked cycles were taken afresh with the new start. Either is a change of the bench's reference figures, not of its CPU alone.
- The accumulator stand-in is the more exact divider (no ratio error, first error 300.3 ps) and is worth taking on its own merits, with the figures it gives.
