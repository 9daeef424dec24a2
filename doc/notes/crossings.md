# Block benches at the crossings of the corners

The locked corners pair slow transistors with 125 °C and the high passive values (ss),
and fast transistors with -40 °C and the low ones (ff), so temperature and the passives
partly cancel in a block whose figure follows both. The specification's ranges also allow
the crossings below, and we ran the block benches once at each of them, outside CI, with
`make crossings`. The corners are in benches/crossings.toml, which includes the sign-off
configuration, so every row of a block bench is judged exactly as at tt, ss and ff.
Every figure here is from the schematics.

| Crossing | Process | vdd (V) | Temperature (°C) | res, cap | hbt | coil_q |
|---|---|---|---|---|---|---|
| slow_cold | ss | 1.14 | -40 | wcs | wcs | 10 |
| fast_hot | ff | 1.14 | 125 | bcs | bcs | 12 |
| ss_passive | ss | 1.14 | 125 | bcs | wcs | 10 |
| ff_passive | ff | 1.26 | -40 | wcs | bcs | 12 |

The heterojunction devices follow the process, as in the locked corners. The coil's Q goes
with the transistors' side, so the slow crossings keep the oscillator's weakest start-up.

## Rerun on the regulated bias and the split varactor

`make crossings` ran every block bench and the model bench once at each
crossing, side by side on five of the machine's cores, on the cells of commit
0690b4e (build/crossings/state.txt): the swing-regulated bias, the resized
vcobuf and outbuf, the oscillator's tail on the regulated bias and the split
varactor. The bench code was that of commit 0690b4e, and the runs that started
after commit f4dd33a landed read its corner runner, which moved into
`kakariki/corner.py` unchanged in behaviour. Every figure is from the
schematics, with the prescaler extracted where a bench holds it. The table was
printed by `doc/crossings_table.py build/crossings` from the row lines that
each run printed. vco_drift is a row at tt only, judged here at the crossings
as well.

| Bench | Row | Limit | slow_cold | fast_hot | ss_passive | ff_passive |
|---|---|---|---|---|---|---|
| vco | range_low | at most 3.6 | 3.3478 GHz | 3.3597 GHz | 3.4991 GHz | 3.2115 GHz |
| vco | range_high | at least 3.75 | 4.0908 GHz | 3.923 GHz | 4.1435 GHz | 3.8247 GHz |
| vco | band_overlap | at least 30 | 142.7 % | 187.4 % | 167.9 % | 143.7 % |
| vco | vco_drift | at most 8 | 1.58 MHz | **11.33 MHz, missed** | **10.15 MHz, missed** | 1.57 MHz |
| model | bandwidth | at least 1.5, at most 3 | 2.09 MHz | 2.19 MHz | 2.211 MHz | 2.008 MHz |
| model | peaking | at most 1.5 | 1.213 dB | 1.055 dB | 0.963 dB | 1.475 dB |
| model | random_jitter | at most 1.5 | 0.8079 ps | 1.0577 ps | 1.032 ps | 0.905 ps |
| model | settling | at most 10 | 6.576 us | 4.744 us | **36.045 us, missed** | 6.496 us |
| model | monitor_detects | at least 2 | 2 | 2 | 2 | 2 |
| model | monitor_quiet | at most 0 | 0 | 0 | 0 | 0 |
| model | frac_spur_stretch | at most -45 | -65.24 dBc | -64.07 dBc | -63.31 dBc | -66.52 dBc |
| model | bandwidth_window_low | at least 1.5 | **1.364 MHz, missed** | 1.743 MHz | 1.596 MHz | **1.484 MHz, missed** |
| model | bandwidth_window_high | at most 3 | 2.049 MHz | 2.236 MHz | 2.194 MHz | 2 MHz |
| model | peaking_window | at most 1.5 | 1.163 dB | 1.076 dB | 1.033 dB | 1.463 dB |
| prescaler | prescaler_ratios | at most 0 | 0 | 0 | 0 | 0 |
| cp_enable | cp_enable_charge | at most 10 | 7.43798 % | 6.42346 % | 8.90782 % | 8.13911 % |
| cp_enable | cp_enable_step | at most 3 | 0.0084 mV | 0.0124 mV | 0.0108 mV | 0.0099 mV |
| pfdcp | ref_spur | at most -40 | -104.4 dBc | -106.53 dBc | -102.97 dBc | -112.27 dBc |
| pfdcp | static_phase | at least -50, at most 50 | -33.78 ps (sample 4) | 17.81 ps (sample 2) | 17.04 ps (sample 6) | -39.97 ps (sample 4) |
| pfdcp | ref_spur_stretch | at most -45 | -104.4 dBc | -106.53 dBc | -102.97 dBc | -112.27 dBc |
| pfd | pfd_linearity | at most 5 | 0.804 ps | 1.81 ps | 1.778 ps | 1.12 ps |
| cp | cp_mismatch | at most 5 | 0.736644 % | 0.364572 % | 0.679284 % | 0.118486 % |
| buffers | vcobuf_swing | at least 0.4 | 0.4581 V | 0.4443 V | 0.4042 V | 0.5341 V |
| buffers | outbuf_swing | at least 0.4 | 0.534 V | 0.4879 V | 0.4011 V | 0.7271 V |
| swallow | swallow_ratios | at most 0 | 0 | 0 | 0 | 0 |
| vpreset | vpreset_taps | at most 1 | 7.37554e-05 % | 0.00950871 % | 0.00848338 % | 0.000508996 % |
| div32 | div32_ratios | at most 0 | 0 | 0 | 0 | 0 |
| bias | bias_unit_low | at least 8 | **6.30671 uA, missed** | 17.2532 uA | 17.1743 uA | **6.64042 uA, missed** |
| bias | bias_unit_high | at most 13 | 6.30671 uA | **17.2532 uA, missed** | **17.1743 uA, missed** | 6.64042 uA |
| bias | bias_swing_product | at most 10 | 6.39483 % | 0.316214 % | 0.29318 % | 4.74564 % |

Every block works at every crossing. The misses, each listed in
`signoff/pending` with its figure, are:

- The pump's unit ib_cp, the one output left on the constant-gm core, spans
  6.31 to 17.25 uA, as before.
- The oscillator's tail leaves saturation at slow_cold (tail_margin_v
  -0.073 V, 0.99 mA in the tail against 2.32 mA at tt, pushing
  -245.7 kHz/uA). Range and overlap still hold there. At 125 °C the drift
  per 30 °C reads 11.33 MHz at fast_hot and 10.15 MHz at ss_passive.
- The model's bandwidth_window_low reads 1.364 MHz at slow_cold (1.10 MHz
  before the varactor was split) and 1.484 MHz at ff_passive.
- The model's settling reads 36.0 us at ss_passive, where the settling case
  steps vtune from 0.51 to 0.85 V, 0.74 of VDD.
- div32's 70 % input margin run, which has no row, still miscounts at the two
  125 °C crossings with res_bcs (7 of 9 and 9 of 9 periods).

pfd_linearity at slow_cold, which had found no operating point, reads
0.804 ps. The sections below record the earlier runs on the constant-gm bias
and the single varactor.

## State of the runs

Every run used the same cell netlists, those of commit c3c8ca7, against which
`git diff --stat cells/` is empty. The runs began at commit b9fde4d, with cells/cp.sch
and cells/vco.sch edited in the working tree, and went on while later commits, up to
c3c8ca7, took those edits in. `make crossings` wrote the commit, the diff and the SHA-1
of every schematic and netlist to build/crossings/state.txt each time it started, and
the SHA-1 of every file in build/cells is the same in all four of those records.

The machine was shared and one simulation ran at a time, so the oscillator bench alone
took about 30 minutes a crossing. After bias, cp, vpreset and pfd the order was changed
(the target's CROSSING_BENCHES and CROSSINGS set on the command line): the oscillator ran
at the two passive crossings first, because they move the bank's capacitors against the
transistors, and then buffers and swallow at every crossing. What did not run is listed
at the end.

## Results

Figures are what each bench printed (build/crossings/CROSSING/BENCH.txt). A row's limit
is the one it holds at tt, ss and ff.

| Bench | Figure | Row | Limit | slow_cold | fast_hot | ss_passive | ff_passive |
|---|---|---|---|---|---|---|---|
| bias | i_unit_min_ua | bias_unit_low | ≥ 8 | **6.31, missed** | 17.25 | 17.17 | **6.64, missed** |
| bias | i_unit_max_ua | bias_unit_high | ≤ 13 | 6.31 | **17.25, missed** | **17.17, missed** | 6.64 |
| cp | mismatch_pct | cp_mismatch | ≤ 5 | 0.150 | 0.253 | 0.627 | 0.143 |
| vpreset | tap_error_pct | vpreset_taps | ≤ 1 | 0.00007 | 0.0095 | 0.0085 | 0.0005 |
| pfd | lin_err_ps | pfd_linearity | ≤ 5 | **no value, bench failed** | 1.86 | 1.77 | 0.99 |
| buffers | vcobuf_swing_v | vcobuf_swing | ≥ 0.4 | 0.436 | **0.380, missed** | **0.354, missed** | 0.471 |
| buffers | outbuf_swing_v | outbuf_swing | ≥ 0.4 | 0.473 | **0.381, missed** | **0.325, missed** | 0.569 |
| div32 | ratio_errors | div32_ratios | ≤ 0 | **no value, bench stopped** | **no value, bench stopped** | **no value, bench stopped** | **no value, bench stopped** |
| vco | f_min_ghz | range_low | ≤ 3.60 | not run | not run | 3.469 | 3.274 |
| vco | f_max_ghz | range_high | ≥ 3.75 | not run | not run | 4.095 | 3.938 |
| vco | overlap_pct | band_overlap | ≥ 30 | not run | not run | 134 | 151 |
| swallow | ratio_errors | swallow_ratios | ≤ 0 | 0 | 0 | 0 | 0 |

The oscillator meets its three rows at both passive crossings. The cap_wcs crossing with
ff transistors, the case in which the design review expected the overlap to shrink, gives
151 % with a least band step of 14.9 MHz. ss_passive keeps 131 MHz of margin below
3.60 GHz at the low end. Because the oscillator's tail comes from the bias cell, its
current follows the bias spread below: 1.96 mA at ff_passive and 2.83 mA at ss_passive
(tail_ma), with 0.86 and 1.01 V of tank amplitude.

Some figures without a row moved far enough to note:

- cp: sw_mismatch_pct (up and dn alternating, worst of vcp 0.3, 0.6 and 0.9 V) is 4.6,
  10.4, 10.0 and 3.7 % in the order of the table. The note on the switched pump bench
  gives 5.4 % at tt and puts the window-end part down to the C2 ripple. lock_offset_ps is
  26, 22, 23 and 14 ps.
- cp: the disabled pump draws 252 to 315 uA (i_off_ua), against 273 to 345 uA enabled,
  because the pump keeps its bias while disabled.
- vpreset: settle_filter_us is 20.2 us at slow_cold, against 9.7 to 14.3 us at the other
  crossings. The sequencer waits 20.5 us (2560 cycles) for the preset, which leaves
  0.3 us of margin from either rail to within 5 mV at vtune.
- pfd: the reset overlap is 320, 493 and 252 ps at fast_hot, ss_passive and ff_passive,
  and the zero-offset width difference (dw_0_ps) is 9.6 ps at ss_passive.
- swallow: the clock-to-mc delay is 172, 104, 158 and 90 ps (clk_to_mc_ps), so the
  slowest is slow_cold, 14 ps above the 158 ps that the datasheet gives at ss. The
  prescaler's side of the modulus-control budget was not run at the crossings.

## Misses and failures

### bias: unit current from 6.3 to 17.3 uA

The bias block is a constant-gm core with rppd degeneration, whose current goes as
1/(µn·R²). Mobility falls with temperature and the rppd corner enters squared, so the
current follows temperature and the res corner together. At ss the 125 °C rise is
offset by res_wcs, and at ff the -40 °C fall by res_bcs. The crossings add them instead.
Exploratory runs of the `bias` bench with the temperature swept at each locked corner
(`--at temp=-40,27,125`) show that temperature alone breaks both rows (i_unit_min_ua in uA):

| Corner | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt (1.20 V) | 7.45 | 10.00 | 14.85 |
| ss (1.14 V, res wcs) | 6.31 | 8.49 | 12.60 |
| ff (1.26 V, res bcs) | 8.88 | 11.90 | 17.70 |

The current doubles from -40 to 125 °C at every process corner, and the rows allow 8 to
13 uA. The block benches of cp, buffers, prescaler and div32 feed their cells from ideal
10 uA sources, so their figures here do not include this spread. Only the `pfd` and `vco`
benches take their currents from the bias cell.

### pfd at slow_cold: no operating point

The `pfd` bench gave no figure at slow_cold. ngspice found no operating point for the
first transient: dynamic and true gmin stepping and source stepping failed, and the
transient operating point stopped with "timestep too small" and NaN on every node.
Exploratory operating points of the same deck show where it comes from:

- the detector alone, and the pump alone with up and dn held either way, solve;
- the whole deck solves at ss and 0 °C and at tt and -40 °C;
- the whole deck solves at slow_cold by dynamic gmin stepping once `.option rshunt=1e10`
  is added, which is what the loop decks carry for the same reason (see the note on the
  operating point of the transistor loop);
- from `uic`, a 30 ns transient at slow_cold shows the detector working, with up and dn
  pulses of 0.48 and 0.55 ns that reset together after the third reference edge.

vcp and vtune connect only to capacitors and to the pump's output, so at -40 °C the matrix
has no usable DC path to them. It is the bench's start that fails here, while the
detector and the pump work from `uic`. The row stays unmeasured at slow_cold until the
bench starts in a way that solves there.

### div32: the bench stops at every crossing

`benches/div32.py` looks up its highest input frequency by the corner's name (tt, ss or
ff), not by the process, so it stops before any simulation at every crossing with "no
highest input frequency known for corner ...", and div32_ratios is not measured. The
`prescaler` and `swallow` benches look theirs up by process.

An exploratory copy of the bench that looks up the process ran at ss_passive (4.2 GHz
top). It gave ratio_errors = 0 over 38 periods, so the row holds there. The margin run at
70 % input (0.315 V p-p a side), which has no row, miscounted 23 of 23 periods at both
3.0 and 4.2 GHz. Stage 1 still divided with 605 and 550 mV p-p of differential swing, and
stage 2 collapsed to 45 to 48 mV. This is the failure that the notes on the div32 hold
gain and the stage 1 swing describe at ss. res_bcs takes 18 % off both stages' rppd
loads, so off stage 1's swing on stage 2's clocked tails and off stage 2's hold gain,
which 125 °C has already lowered. The margin run was not repeated at ss on these netlists.

### buffers: swing below 0.4 V with res_bcs at 125 °C

vcobuf and outbuf are CML stages whose swing is the tail current times an rppd load, and
both held their rows with little margin at the locked corners. Exploratory runs of the
`buffers` bench at ss and ff on the same netlists gave:

| Corner | vcobuf_swing_v | outbuf_swing_v | i_vcobuf_ma | i_outbuf_ma |
|---|---|---|---|---|
| ss | 0.406 | 0.407 | 2.73 | 4.81 |
| ss_passive | 0.354 | 0.325 | 2.72 | 5.01 |
| ff | 0.413 | 0.458 | 3.04 | 6.07 |
| fast_hot | 0.380 | 0.381 | 2.98 | 5.72 |

ss_passive differs from ss only in the passives. The currents move by 4 % or less, and
rppd at res_bcs is 18 % below res_wcs (234 against 286 ohm/sq), which takes 13 % off
vcobuf's swing and 20 % off outbuf's, whose smaller predriver swing also switches the
driver pair less fully (see the note on the outbuf swing at the slow corner). fast_hot
differs from ff in temperature and supply. With the same res_bcs loads, 125 °C and 1.14 V
take 2 % off vcobuf's current and 6 % off outbuf's, and the swings fall by 8 and 17 %.
Both buffers are fed by ideal 10 uA sources in this bench, so the bias block's spread is
not in these figures.

## Not run

- vco at slow_cold, stopped in its band sweep to leave the time to the buffer and
  divider benches, and at fast_hot.
- prescaler at every crossing, stopped at the start of its first run when the time given
  to these runs was up.
- div32 through its bench at every crossing (it stops, as above), and the exploratory copy
  at slow_cold, fast_hot and ff_passive.
- pfd at slow_cold with a start that solves, so pfd_linearity has no figure there.

## Model bench at slow_cold and fast_hot

`signoff sim benches/crossings.toml model --corner C` at commit 8de37b6
(schematics, extracted prescaler), run once each outside `make crossings`
beside a CI run, about 2 h of wall time each. It is now one of the
benches of `make crossings`.

| Figure | slow_cold | fast_hot |
|---|---|---|
| Band, icode, vtune at the cold start's lock (V) | 13, 15, 0.568 | 23, 18, 0.639 |
| Bandwidth, peaking after trim | 2.07 MHz, 1.07 dB | 2.30 MHz, 0.95 dB |
| Bandwidth with lock at vtune 0.35, 0.6, 0.85 V (MHz) | 1.76, 2.05, 1.10 | 1.78, 2.30, 1.74 |
| Random jitter, estimate (ps) | 0.88 | 1.27 |
| Settling (us) | 6.42 | 4.66 |
| Monitor flags, +-0.5 % and in lock | 2, 0 | 2, 0 |
| Fractional spur (dBc) | -63.5 | -60.9 |

Every model row holds at both crossings but `bandwidth_window_low` at
slow_cold, where Kvco at 0.85 V falls to 61 MHz/V (doc/notes/bandwidth-window.md).

## After the varactor was split

Every run above used the single varactor. The varactor has since been split
into two halves and enlarged, and the lpf cell's C3 cut to 0.71 pF
(doc/notes/bandwidth-window.md); no bench has been run at the crossings
since, so the vco, pfd and model figures here describe the earlier cells.

## With the swing-regulated bias

The bias cell now feeds the oscillator and the CML tails from a current of
0.2 VDD across an rppd, and vcobuf and outbuf were resized for it (the note
on the vcobuf swing with the tails on the bias cell). Every block bench takes
its currents from the bias cell. The bias, buffers, prescaler and div32
benches were rerun once at each crossing with `signoff sim
benches/crossings.toml BENCH --corner C` on the schematics (prescaler
extracted): bias and buffers at commit 981d4cd, prescaler and div32 at
commit 3e4b97d, whose bias, prescaler, cml2cmos and div32 cells are the same.

| Bench | Figure | Row | Limit | slow_cold | fast_hot | ss_passive | ff_passive |
|---|---|---|---|---|---|---|---|
| bias | i_unit_min_ua (ib_cp) | bias_unit_low | ≥ 8 | **6.31, missed** | 17.25 | 17.17 | **6.64, missed** |
| bias | i_unit_max_ua (ib_cp) | bias_unit_high | ≤ 13 | 6.31 | **17.25, missed** | **17.17, missed** | 6.64 |
| bias | swing_product_dev_pct | bias_swing_product | ≤ 10 | 6.39 | 0.32 | 0.29 | 4.75 |
| bias | i_reg_min_ua | | | 8.59 | 10.85 | 10.85 | 9.61 |
| buffers | vcobuf_swing_v | vcobuf_swing | ≥ 0.4 | 0.458 | 0.444 | 0.404 | 0.534 |
| buffers | outbuf_swing_v | outbuf_swing | ≥ 0.4 | 0.534 | 0.488 | 0.401 | 0.727 |
| prescaler | errors | prescaler_ratios | ≤ 0 | 0 | 0 | 0 | 0 |
| prescaler | top_ghz | | | 5.70 | 5.75 | 5.45 | 6.00 |
| div32 | ratio_errors | div32_ratios | ≤ 0 | 0 | 0 | 0 | 0 |
| div32 | ratio_errors_low_swing | | | 0 of 4 | 7 of 9 | 9 of 9 | 0 of 4 |

Only the pump's output ib_cp stays on the constant-gm core, so the two unit
rows now read ib_cp alone and miss as before. The pump takes only its
amplifier and tail bias from it. The 70 % input margin run of div32, which
has no row, still miscounts at the two 125 °C crossings with res_bcs.

## The model bench again, for peaking across the write bound

The model bench alone was run once more at each crossing for its row
`peaking_sweep` (`make crossings CROSSING_BENCHES=model` at commit cf7ec51,
and at ff_passive `signoff sim benches/crossings.toml model --corner
ff_passive` at commit 178f8f6). The row is met at every crossing: 1.333 dB
at slow_cold, 1.03 dB at fast_hot, 1.131 dB at ss_passive and 1.423 dB at
ff_passive, against 1.5. Every other model row read as in the table above.
The note Peaking after trim where Kvco peaks keeps the sweep's figures.

