# CPU time of the vco bench

The bench reads the oscillator's frequency at both ends of the tuning window
(vtune 0.3 and 0.9 V) in each of the 32 bands, band 31 at vtune = VDD, Kvco
and the operating point at two vtunes of the band nearest 3.668 GHz, the
vtune capacitance from a ramp, and pushing from a step of the tail current.
Each of those 70 cases is a transient of the whole oscillator with its loads
(vcobuf into the extracted prescaler, cml2cmos and the monitor divider,
outbuf into the serializer's input), started from its own operating point
with a 20 mV differential kick.

## Where the time went

At commit 1de96c1 the bench took 849 CPU s at tt, 840 at ss and 821 at ff.
Every case cost about 12 s:

- the operating point took 1,573 to 1,920 Newton iterations, because the
  monitor divider's latches send a cold start into gmin stepping (1.7 to 2 s);
- `alterparam` and `reset` parsed the deck again for every case (0.5 s);
- the transient ran 9.5 ns at the 5 ps step, about 7,400 iterations (9 s),
  of which the first 5 ns were left out as start-up and 12 periods were read.

## What the figures need

From the baseline's own waveforms (tt and ss, all 65 band cases), a
frequency read over a few periods after a shorter start-up gives:

- Once settled, successive periods repeat within 3 to 5 fs, so two periods
  give the frequency within 0.05 MHz. The 12 periods read before add nothing
  but time.
- The frequency falls towards its plateau with a time constant of about
  0.5 ns. It is within 0.45 MHz of the plateau at 2.5 ns and within 0.05 MHz
  at 3 ns. After that it creeps up by about 0.05 MHz/ns as the varactor gates
  charge through their 42 kOhm bias resistors (about 40 ns), so the 5 to 8.5 ns
  window read before sits 0.1 to 0.2 MHz above the plateau itself.
- Read from 2.5 ns over two periods, every band end moves by -0.16 to
  +0.46 MHz, f_min by +0.5 MHz, f_max by -0.1 MHz and the least overlap by
  -0.8 points at tt and -1.5 points at ss. The margins are 240 MHz, 250 MHz
  and 100 points.

The operating point of every case is the same solution whether it starts cold
or from the band-16 operating point as `.nodeset`: over all circuit nodes the
two differ by 45 uV at most (the monitor divider's dynamic nodes), and the
frequencies read from the same window differ by 60 kHz at most.

## What we changed

- The bench writes the band-16 operating point, which it solved already for
  the tank's common mode, as `.nodeset` lines for every circuit node but the
  kicked tank nodes. Each case's operating point then takes about 12
  iterations.
- Each case sets its band bits, vtune waveform and push current by `alter`,
  so a deck is parsed once.
- SETTLE is 2.5 ns and CYCLES is 2. A run stops when three periods of 3.0 GHz
  have passed after SETTLE, at 3.5 ns, so it still holds its periods down to
  3.0 GHz. The 32 bands are still read at both ends, so the overlap of every
  adjacent pair is judged as before.
- The capacitance run keeps its own timing (ramp from 5 to 9.5 ns, 12 periods
  read), because vtune lags the ramp by 1k times about 1.6 pF.

## Attempts

| Run | SETTLE, CYCLES | Corner | CPU (s) | f_min (GHz) | f_max (GHz) | Overlap (%) |
|---|---|---|---|---|---|---|
| Baseline, 1de96c1 | 5 ns, 12 | tt | 849 | 3.3596 | 3.9984 | 158.3 |
| 1 | 3 ns, 4 | tt | 360 | failed | | |
| 2 | 3 ns, 2 | tt | 352 | 3.3597 | 3.9982 | 157.5 |
| 3 | 2.5 ns, 2 | tt | 301 | 3.3601 | 3.9983 | 157.5 |
| 3, again | 2.5 ns, 2 | tt | 297 | 3.3601 | 3.9983 | 157.5 |
| Baseline, 1de96c1 | 5 ns, 12 | ss | 840 | 3.3119 | 4.0045 | 129.9 |
| 3 | 2.5 ns, 2 | ss | 226 | 3.3123 | 4.0045 | 128.4 |
| Baseline, 1de96c1 | 5 ns, 12 | ff | 821 | 3.3754 | 3.9395 | 186.0 |
| 3 | 2.5 ns, 2 | ff | 241 | 3.3756 | 3.9398 | 185.3 |

Run 1 ran the capacitance ramp over the short window too, and vtune moved only
42 mV of its 200 mV in the window, so the bench stopped. Run 3 is commit
4ba21fa, on the schematics with the extracted prescaler, like the baselines.
The machine was shared with other runs, and the CPU time of one case moved by
15 to 25 % with the load, so the work done is the steadier measure: about
2,700 iterations a case against 9,300 before, and 38 % of the baseline's time
points at each corner (62,768 against 165,944 at tt).

The other figures of run 3 against the baseline:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| kvco (MHz/V) | 113.3 | 113.3 | 105.3 | 105.1 | 119.4 | 119.2 |
| kvco_band | 17 | 17 | 18 | 18 | 18 | 18 |
| overlap_band | 15 | 15 | 15 | 15 | 15 | 15 |
| step_min_mhz | 14.42 | 14.42 | 15.54 | 15.55 | 12.88 | 12.88 |
| step_max_mhz | 23.55 | 23.46 | 26.12 | 26.15 | 20.37 | 20.32 |
| f_top_ghz | 4.0148 | 4.0147 | 4.0163 | 4.0162 | 3.9607 | 3.9608 |
| amp_v | 0.918 | 0.917 | 0.914 | 0.913 | 0.946 | 0.945 |
| vcm_v | 0.774 | 0.774 | 0.703 | 0.703 | 0.837 | 0.837 |
| i_ma | 3.210 | 3.214 | 3.503 | 3.508 | 3.270 | 3.272 |
| c_vtune_ff | 587.9 | 587.9 | 569.3 | 569.3 | 601.3 | 601.8 |
| pushing_khz_per_ua | -78.96 | -78.66 | -86.46 | -85.84 | -90.35 | -90.50 |
| tail_ma | 2.323 | 2.323 | 2.429 | 2.429 | 2.439 | 2.439 |
| tail_step_ua | 90 | 90 | 54.4 | 54.4 | 104.7 | 104.7 |

bands.csv keeps its columns, so the tuning-curve plot reads it as before.

## What we did not do

- Stepping the band inside one run. Switching bit 0 leaves the band 0.35 MHz
  off its own start-up value, and switching every bit leaves it 40 MHz off,
  drifting over tens of nanoseconds, because the bank's switch nodes are
  biased through 42 kOhm.
- Stepping vtune inside one run. The stand-in's 1 kOhm with about 1.6 pF
  needs some 10 ns to settle within 0.05 MHz, and the step couples onto the
  varactor gates, which relax over some 40 ns.
- A larger kick. Clamped at 0.2 or 0.4 V for the operating point, the tank
  charges the coupling capacitors to other values and the band reads 6 to
  18 MHz off.
- A larger time step. At 10 ps the trapezoidal rule reads some 0.5 % low
  (about 20 MHz), in the direction that eases range_low.

## Tail margin and drift

The pushing step now runs three cases at the calibrated band: the base and the stepped
current as before, and the base case 30 C hotter (30 C cooler at ss). The tail's vds and vdss
come from the operating points that the step solves anyway, so the bench runs 71 cases
against 70, and the drift case reads frequency only.

At commit aa562a3 (regulated bias, NMOS pair at 0.26 um) the bench took 420, 450 and 554 CPU s
at tt, ss and ff, against 307, 269 and 328 s for the design of c8126f9 through the same bench
shortly before. The machine carried other runs, with a load of 7 to 10 during the later runs,
so the work done is again the steadier measure. The later runs took 61,683, 55,246 and 61,831
time points against 63,686, 60,193 and 62,464, which is 1 to 8 % fewer.

A later run at tt of commit e9b1e11, the same netlist on a quieter machine, took 316 CPU s
with the same figures.
