# kakariki-synth

kakariki-synth is a fractional-N clock synthesizer IP on IHP SG13G2. It makes
the 3.60 to 3.75 GHz transmit clock of a half-rate serial link from a 125 MHz
reference, as fout = fref (N + K/2^17) with N of 28 to 30 and a 17-bit K. An
LC oscillator is locked by a third-order single-loop delta-sigma modulator that
drives a pulse-swallow divider with a CML 4/5 prescaler. A frequency monitor
lets the chip test its own clock and calibrates band and bandwidth at start-up. Every
block runs from one 1.2 V supply.

```
 ref_in ─[refbuf]─ref─┐                                         ┌─[outbuf]─ clk_p/clk_n → serializer clock input
                      [pfd]─up/dn─[cp]─vcp─[lpf]─vtune─[vco]─┬──┘
   div ───────────────┘            │icode    │vpreset  │band  └─[vcobuf]─┬─[prescaler 4/5]─[cml2cmos]─[swallow P,S]─ div
                                   │         │          │                │        ▲ mc                     ▲ P,S
                                [bias]   [vpreset]   coil (pi)           └─[div32]── mon                  │
 logic (SystemVerilog, ref, div and mon domains): regs · sequencer · band_search · icp_trim · monitor · lock_detect · dsm3
```

## Results

Every figure below is simulated from the schematics (no layout yet), and the
model's figures come from the behavioural loop whose blocks are characterised
from those schematics at the same corner. Each names the bench of
`signoff/kakariki.toml` that made it. Figures were read from
`signoff sim signoff/kakariki.toml BENCH --corner C` runs of the benches as
committed, unless "CI" is named, which means `signoff run
signoff/kakariki.toml` as `.ci/run` calls it.

| Figure | tt | ss | ff | Limit | Bench, source |
|---|---|---|---|---|---|
| Lowest frequency of the band set (GHz) | 3.379 | 3.331 | 3.395 | 3.60 or less | `vco`, schematic |
| Highest frequency of the band set (GHz) | 4.028 | 4.033 | 3.970 | 3.75 or more | `vco`, schematic |
| Least overlap of adjacent bands (% of a step) | 156.6 | 118.0 | 190.5 | 30 or more | `vco`, schematic |
| Kvco at vtune 0.6 V (MHz/V) | 106.0 | 100.8 | 108.8 | about 100 | `vco`, schematic |
| Bandwidth after trim (MHz) | 2.12 | 2.13 | 2.28 | 1.5 to 3.0 | `model`, model |
| Peaking after trim (dB) | 0.74 | 0.82 | 0.76 | 1.5 or less | `model`, model |
| Random jitter, estimate (ps rms) | 1.26 | 1.10 | 1.68 (unmet) | 1.5 or less | `model`, model and budget |
| Settling of a 0.25 step to 50 kHz (us) | 5.5 | 8.0 | 17.2 (unmet) | 10 or less | `model`, model |
| Monitor flags for 0.5 % high and low | 2 | 2 | 2 | 2 | `model`, model |
| Monitor flags in lock (N = 28, 29, 30) | 0 | 0 | 0 | 0 | `model`, model |
| Reference spur (dBc) | -101.2 | -101.0 | -101.0 | -40 or lower | `pfdcp`, schematic |
| Static phase error before trim (ps) | 11.9 without mismatch | 57.7 worst of 10 samples (unmet) | 8.3 without mismatch | within 50 | `pfdcp`, schematic |
| Loop locked (two runs) | 1 | 1 | 1 | 1 | `loop`, schematic and stand-in |
| Settling run's first lock (us) | 1.15 | 1.15 | 1.21 | | `loop`, settling run |
| Model against transistors, step response (%) | 13.1 | 11.6 | 14.8 | 20 or less | `loop`, model against settling run |
| Supply power in lock (mW) | 27.5 (21.3 analog, 6.2 logic) | | | 90 or less, tt | `loop`: transistor run plus logic from OpenSTA |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | 0, 0 | `logic`, RTL |
| Fractional spur at 0.34375 (dBc, stretch) | -61.5 | -62.5 | -59.4 | -45 or lower | `model`, model and budget |
| Pump charge in the first ten cycles after enable, error (%) | 4.2 | 5.4 | 4.6 | 10 or less (own row) | `cp_enable`, schematic |
| Pushing at band 15, vtune 0.6 V (kHz/uA) | -81.8 | -89.0 | -92.2 | | `vco`, schematic |

The model's figures at the three corners come from one run of the `model`
bench a corner; its settling figures were read again from those runs' records
after the bench's settling windows were corrected, and the bench has since
been rerun at tt only. Random jitter is an estimate from simulated device
noise and sensitivities. The rows of the specification that are not met or
not built yet stand in `signoff/pending`, each with its reason and its best
figure. The logic's
OpenROAD flow and the prescaler's layout are not built yet.

## Lock on transistors

The whole transistor loop costs about 6,000 to 7,500 s of CPU time per
simulated microsecond, so CI uses the two runs that the specification allows
in its place. The `loop` bench prints `locked = 1` only when both hold:

- **Settling run.** The transistor reference buffer, detector, pump, bias,
  preset and loop filter around a phase-domain oscillator and divider fitted
  to the transistor oscillator at that corner, with the varactor's measured
  capacitance on vtune and the modulator through d_cosim. Bias and pump
  settle with the detector idle, then the loop starts 300 ps out of phase.
  It must lock (mean detector error of its last 128 cycles within 50 ps,
  means of their halves under 10 ps apart) from a first error of 300 +- 30 ps,
  with a counted mean ratio within 0.02 of N + K/2^17.
- **Transistor run.** Every block as transistors and the modulator through
  d_cosim, started near lock and paused twice to place the reference, so that
  the divider is late for five cycles and early for five. Every divider period
  must count the ratio loaded for it, and in each half the filter must take a
  charge of the right sign within a factor of two of Icp times the summed
  error.

`make loop-full CORNER=tt LOOP_STOP=1.6e-6` runs the whole transistor loop
alone from a 300 ps phase error, fails unless it locks, and copies its lock
transient to `doc/plots/lock_transient_CORNER.png`. Its runs at tt and ss
(about 3.2 h of CPU each, 7,131 and 6,843 s per simulated us) settle within
0.4 us but to a static detector error of -212 ps (tt) and -132 ps (ss), so
they read `locked = 0`; the cause is still open and recorded in
`doc/notes/loop-full.md`.

## Design notes

- The varactor is an `sg13_lv_nmos` with `rfmode=1` wired as a MOS capacitor,
  AC-coupled to the tank and biased at 0.875 vdd. The kit's accumulation
  varicap (`sg13_hv_svaricap`) is a 3.3 V device and halts ngspice transients
  above 50 °C, and the specification's range reaches 125 °C.
- The coil (1.2 nH differential, Q of the corner's `coil_q`) and the
  serializer's clock input are models outside the IP, in `spice/`.
- `doc/datasheet.md` describes the blocks, ports and loop parameters,
  `doc/design_review.rst` the reviews of the plan and of the first transistor
  loop, and `doc/notes/` every design failure met so far with its cause and fix.
- Random jitter and phase noise are estimates from simulated sensitivities and
  device noise (ngspice's devices are silent in transient), shown by source in
  `doc/plots/phase_noise.png`.

## Set-up and use

The project needs these tools on the path: `signoff` (the project's sign-off;
read `signoff help`), ngspice 45 with Verilator (`ngspice vlnggen`), OpenVAF,
Icarus Verilog, xschem, Yosys with `read_slang`, OpenSTA (`sta`) and
Python 3.11. The IHP SG13G2 kit must lie under `$PDK_ROOT/ihp-sg13g2`. Python
packages are installed into `build/venv` from `requirements.txt`.

Two commands do all the set-up on a fresh machine:

```
make lock        # the model's cold start at tt through calibration to lock, about 20 minutes,
                 # writing doc/plots/lock_transient_model_tt.png
make test        # netlists, Verilog-A, d_cosim models, Python tests, the modulator's and the logic's benches
```

The committed `doc/plots/lock_transient_model_tt.png` was drawn by the same
plotting code (`benches/lock.py`) from the cold start of a `model` bench run at
tt, which is the same deck.

`.ci/run` calls `make test`, then `make signoff`, which runs `signoff run` on
every configuration in `signoff/`, and prints `signoff/pending`. Only a run
whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

CI's whole wall time on 8 cores has not been measured since the `model`,
`pfdcp`, `cp_enable` and `logic` benches were added (the last measured run,
before them, took 21 minutes). Their single runs put it past the 30-minute
aim: the `loop` bench takes 44 to 65 minutes of wall time a corner, the
`model` bench 27 to 29 minutes with three ngspice runs at a time, the `vco`
bench 27 to 29 minutes, and `pfdcp` about 3.5 minutes a sample for 33 runs.
The `loop` bench sets CI's time.

Longer runs are make targets outside CI, recorded in `doc/notes/`:
`make loop-full CORNER=tt` (the whole transistor loop, hours of CPU time a
corner) and `make crossings` (each block's shortest bench at the four
crossings, several hours on one core).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics |
| spice/ | divider, monitor_div and synth levels, coil and serializer-input models |
| rtl/, tb/ | SystemVerilog logic and its testbenches |
| model/ | Verilog-A loop model, block characterisation, jitter budget, d_cosim wrappers, stand-ins of the settling run, bit-exact modulator model |
| benches/ | ngspice testbenches and their scripts |
| kakariki/ | measurement code used by the benches |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | datasheet, design review, notes, plots |
| tests/ | tests of the measurement code, cases/ and fixtures/ |
