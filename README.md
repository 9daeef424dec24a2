# kakariki-synth

kakariki-synth is a fractional-N clock synthesizer IP on IHP SG13G2. It makes
the 3.60 to 3.75 GHz transmit clock of a half-rate serial link from a 125 MHz
reference, as fout = fref (N + K/2^17) with N of 28 to 30 and a 17-bit K. An
LC oscillator is locked by a third-order single-loop delta-sigma modulator that
drives a pulse-swallow divider with a CML 4/5 prescaler. A frequency monitor
lets the chip test its own clock and will calibrate band and bandwidth. Every
block runs from one 1.2 V supply.

```
 ref_in ─[refbuf]─ref─┐                                         ┌─[outbuf]─ clk_p/clk_n → serializer clock input
                      [pfd]─up/dn─[cp]─vcp─[lpf]─vtune─[vco]─┬──┘
   div ───────────────┘            │icode    │vpreset  │band  └─[vcobuf]─┬─[prescaler 4/5]─[cml2cmos]─[swallow P,S]─ div
                                   │         │          │                │        ▲ mc                     ▲ P,S
                                [bias]   [vpreset]   coil (pi)           └─[div32]── mon                  │
 logic (SystemVerilog): dsm3 (built) · regs · sequencer · band_search · icp_trim · monitor · lock_detect (to come)
```

## Results

First-cut transistors, simulated from the schematics (no layout yet). Each
figure names the bench of `signoff/kakariki.toml` that made it; "CI run" means
`signoff run signoff/kakariki.toml` as `.ci/run` calls it.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency of the band set (GHz) | 3.393 | | | 3.60 or less | `vco` bench, schematic |
| Highest frequency of the band set (GHz) | 4.050 | | | 3.75 or more | `vco` bench, schematic |
| Least overlap of adjacent bands (% of a step) | 159.7 | | | 30 or more | `vco` bench, schematic |
| Kvco at 0.6 V, band 15 (MHz/V) | 108.8 | | | about 100 | `vco` bench, schematic |
| Miscounted ratios of 26 to 33 at the oscillator's top | 0 at 4.064 GHz | | | 0 | `divider` bench, schematic |
| Loop locked (two runs, see below) | 1 | | | 1 | `loop` bench, schematic |
| Lock time of the settling run (us) | | | | | `loop` bench, schematic and stand-in |
| Transistor run: miscounted periods / correction sign | 0 of 10 / right | | | 0 / right | `loop` bench, schematic |
| Supply power in lock (mW) | 19.96 | | | 90 or less | `loop` bench: schematic (17.95) plus logic from OpenSTA (2.01) |

The rows of the specification that are not met or not built yet stand in
`signoff/pending`, each with its reason.

## Lock on transistors

The whole transistor loop (every analog block as transistors, the modulator
through d_cosim) costs about 4,700 s of CPU time per simulated microsecond at
tt, so a settling run of 2 us takes about 2.6 hours and does not fit 30 minutes
a corner. The `loop` bench therefore uses the two runs that the specification
allows in its place:

- **Settling run.** The transistor reference buffer, detector, pump, bias,
  preset and loop filter around a phase-domain oscillator and divider, fitted
  to the transistor oscillator at that corner (five vtune points of the chosen
  band, corrected by the whole deck's own frequency), with the modulator through
  d_cosim. It starts 300 ps out of phase and runs 2 us. `locked` comes from
  its last 128 reference cycles: mean time error within 50 ps and the means of
  their halves less than 10 ps apart.
- **Transistor run.** Every block as transistors, the modulator through
  d_cosim, started near lock: vtune preset for the target, the pump off until
  the reference is placed 300 ps ahead of the divider's mean phase, then ten
  reference cycles closed. Every divider period must count exactly the ratio
  that the modulator loaded for it, and vcp must move the way the measured phase
  error asks.

The bench prints `locked = 1` only when the settling run locks and the
transistor run shows every count and the right correction; a missing result is
a failure. `make loop-full` runs the whole transistor loop alone from a 300 ps
phase error for 2 us at tt and writes `doc/plots/lock_transient.png`; its
result and CPU time are in `doc/notes/loop-cpu-time.md`.

## Design notes

- The varactor is an `sg13_lv_nmos` with `rfmode=1` wired as a MOS capacitor,
  AC-coupled to the tank and biased at 0.875 vdd. The kit's accumulation
  varicap (`sg13_hv_svaricap`) is a 3.3 V device and halts ngspice transients
  above 50 °C, and the specification's range reaches 125 °C.
- The coil (1.2 nH differential, Q of the corner's `coil_q`) and the
  serializer's clock input are models outside the IP, in `spice/`.
- `doc/datasheet.md` describes the blocks, ports and loop parameters,
  `doc/design_review.rst` the review of the plan, and `doc/notes/` every design
  failure met so far with its cause and fix.

## Set-up and use

The project needs these tools on the path: `signoff` (the project's sign-off;
read `signoff help`), ngspice 45 with Verilator (`ngspice vlnggen`), Icarus
Verilog, xschem, Yosys with `read_slang`, OpenSTA (`sta`) and Python 3.11. The
IHP SG13G2 kit must lie under `$PDK_ROOT/ihp-sg13g2`. Python packages are
installed into `build/venv` from `requirements.txt`.

Two commands do all the set-up on a fresh machine:

```
make test        # netlists, d_cosim models, Python tests and the modulator's testbench
make loop-full   # the whole transistor loop at tt, writing doc/plots/lock_transient.png
```

`.ci/run` calls `make test`, then `make signoff`, which runs
`signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics |
| spice/ | divider, monitor_div and synth levels, coil and serializer-input models |
| rtl/, tb/ | SystemVerilog logic and its testbenches |
| model/ | behavioural stand-ins, d_cosim wrappers, bit-exact modulator model |
| benches/ | ngspice testbenches and their scripts |
| kakariki/ | measurement code used by the benches |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | datasheet, design review, notes, plots |
| tests/ | tests of the measurement code, cases/ and fixtures/ |
