# Peaking after trim where Kvco peaks

## The failing case

The split varactor's Kvco peaks between about 0.35 and 0.45 of VDD, where
it stands 10 to 15 % above the trim's secant from 0.4 to 0.6 of VDD. A hand
construction at slow_cold (band 16, N 29, K 70208, code 15, which the band
search and trim give on the oscillator's own curve) put the closed loop
Icp Zt(s) Kvco / (N s) at 1.85 dB of peaking at the calibrated lock
(0.415 of VDD) and at 2.05 dB with lock moved to 0.375 of VDD, against
1.5 dB. At ss the same construction read 1.53 dB. It took Kvco as chords of
0.05 VDD from the transistor oscillator with its tail gate settled (120, 130,
126, 115, 108 and 104 MHz/V centred at 0.325 to 0.575 of VDD) and 1.05, 0.98,
0.92 and 0.87 pF on vtune at the first four points, read 140 ns after a
20 mV step with the oscillator running.

No bench saw it. The model's tank is a cubic through band 16 at 0.2 to
1.0 V, which flattens the peak, it takes one capacitance on vtune, read at
the cold start's lock, and the window rows sit at 0.35, 0.6 and 0.85 V only.

## What we measured

Exploratory decks on the schematic netlists of commit 875c832, at
slow_cold, band 16, not bench runs.

- **Kvco.** Read in chords of 0.05 VDD from a running start (below), it
  agrees with the construction: 125, 130, 126, 117, 110 and 105 MHz/V at 0.325 to
  0.575 of VDD. The trim's secant reads 114.4 MHz/V and its code is 15.
- **Capacitance on vtune.** 0.61, 0.59, 0.57 and 0.54 pF at 0.325 to
  0.475 of VDD, charge over swing of a step across each chord, 100 ns
  after the step. At 0.425 of VDD a 20 mV step taken 200 ns after the
  start reads 0.586 pF up and 0.599 pF down, 160 ns after the step.

Our capacitance is about 0.35 pF below the construction's, and in our runs
only the plain kick gives readings of that size or larger. With the plain
kick (lp at 0.8 V and ln at 0.4 V) the tank settles about a common mode of
0.724 V, so each coupling capacitor starts with the wrong charge. The varactor gates then sit 46 to 60 mV below their bias and relax
through their 42 kohm and the bias string for several hundred nanoseconds,
drawing 0.85 uA from vtune at 5 ns and 0.16 uA at 95 ns, while the
frequency creeps by 7.8 MHz over 300 ns. A 20 mV step read from that start
gives 1.12 pF 20 ns after the step and 2.29 pF 140 ns after it, and a
negative figure once the current before the step is taken off, so its
charge is mostly the gates' own.

The running start kicks the tank about its running common mode and each
gate with its side of the tank from its bias, which charges the coupling
capacitors as they run. The current into vtune is then 26 nA at 5 ns and
the frequency moves 0.56 MHz over 100 ns.

With the measured values and the construction's Icp of 127.7 uA the loop reads 1.36 dB at
0.375 of VDD (phase margin 51 degrees) and 1.24 dB at the calibrated lock.

## The row

`peaking_sweep` in the model bench reads the transistor oscillator of the
kept band from a running start, in chords of 0.05 VDD from 0.15 to
0.85 of VDD (a chord run holds its low end for 14 ns, then steps to its high
end and sums the charge for 40 ns). The trim's code comes from the
frequencies at the preset's taps with the logic's arithmetic, and the
sequencer's bound (280 d about the mid tap) gives the span of locks that
writes reach without a recalibration. Every chord that overlaps that span
is taken through the model's .ac, with a tank linear about the chord's
centre at its Kvco, its capacitance on vtune and Icp at that vcp, and the
row holds the greatest peaking.

Chords below about 0.2 of VDD at ff_passive lose their step at 5 ps on a
node of the coupling capacitor, so a chord run that stops there is rerun at
4 ps and then 3 ps.

`make crossings CROSSING_BENCHES=model` at commit cf7ec51 (schematics, the
prescaler from its extraction) read the row at three crossings. At
ff_passive that run stopped on one such chord, and `signoff sim
benches/crossings.toml model --corner ff_passive` at commit 178f8f6, with the
finer step, read it there. tt, ss and ff are from the model bench in the
clean-clone CI run of commit 4e2c817, which read the same figures as
earlier scratch runs of the sweep's code on the same cells.

| Corner | Band, code | Span of locks (V) | Greatest peaking (dB), at (VDD) | Least bandwidth in the span (MHz) | Run |
|---|---|---|---|---|---|
| tt | 17, 15 | 0.336 to 0.916 | 1.019, 0.425 | 1.270 | CI |
| ss | 16, 15 | 0.318 to 0.866 | 1.329, 0.425 | 1.171 | CI |
| ff | 22, 15 | 0.346 to 0.983 | 1.101, 0.275 | 1.317 | CI |
| slow_cold | 15, 15 | 0.338 to 0.903 | 1.333, 0.375 | 0.766 | crossings |
| fast_hot | 20, 15 | 0.292 to 0.861 | 1.030, 0.275 | 1.454 | crossings |
| ss_passive | 9, 16 | 0.325 to 0.871 | 1.131, 0.775 | 1.177 | crossings |
| ff_passive | 26, 14 | 0.337 to 0.972 | 1.423, 0.425 | 1.390 | crossings |

The greatest peaking sits where Kvco peaks, and at ss_passive at the top
of the span, where the loop's crossover falls towards its zero. The least
bandwidth sits at the top of the span at every corner.

## Why the circuit was left as it is

With a consistent start the peaking after trim holds at every corner and
crossing, with the least margin at ff_passive (0.08 dB) and slow_cold (0.17
dB), so there is no fault in the circuit for a change to mend. Every change
open to us costs elsewhere. A third pole moved up for phase margin lets more
of the modulator's noise through, a flatter varactor moves the band set and
Kvco at every corner, and a lower trim aim lowers the least bandwidth at the
window's ends, a listed miss at slow_cold and ff_passive.

## What stays as it was

The model's characterisation reads its band table and its one capacitance on
vtune from the plain kick. At slow_cold, band 16 and 0.425 of VDD its ramp
reads 0.683 pF against 0.58 to 0.60 pF from the running start. Held readings
from the plain kick put the chords from 0.225 to 0.575 of VDD at 93 to 116
MHz/V, with the peak at 0.475 of VDD and flattened. The sweep is the one
figure that reads the oscillator from the running start.
