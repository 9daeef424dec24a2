# Random jitter at ff: the modulator's noise through a wider filter

## What failed

The model bench's random jitter estimate at ff is 1.68 ps rms against 1.5,
of which the modulator gives 1.51 ps. At tt and ss the estimates are 1.26 and
1.10 ps. The figures come from the model and the budget at the cold-start
lock point, in `signoff sim signoff/kakariki.toml model --corner C --out
build/work/model3/C` (band 17, icode 17, vtune 0.693 V at ff).

## Cause

The trim holds the crossover (Icp·R1·Kvco), but every time constant of the
filter follows the kit's passive corner. At ff rppd sits at res_bcs and
cap_cmim at cap_bcs, so each RC product is 0.81 of its tt value, and the
poles that filter the modulator's noise near 10 MHz move up:

| Characterised loop at the lock point | tt | ss | ff |
|---|---|---|---|
| R3 (C3 with varactor) pole (MHz) | 6.63 | 5.66 | 8.66 |
| R1 C2 pole (MHz) | 11.5 | 9.4 | 14.3 |
| R1 C1 zero (MHz) | 0.115 | 0.093 | 0.143 |
| Icp·R1 (V) | 2.71 | 2.77 | 2.85 |
| Modulator's share (ps) | 1.07 | 0.90 | 1.51 |

The higher poles and the 5 % higher Icp·R1 count about equally. With tt's filter values in ff's loop the
modulator's share is 1.30 ps, and with tt's Icp (169 uA) in ff's loop it is
1.27 ps. The spread between ss and ff (1.5 in RC) is what makes this row and
peaking pull against each other: a lower pole helps ff's jitter and costs ss
its phase margin.

## Attempts

The budget was recomputed in Python from the bench's own records at each
corner (noise_sources.json and characterise.json in build/work/model3/C),
with the filter values scaled from the characterised ones and the trim's code
found by an emulation of icp_trim's search on the model's oscillator
(build/work/S/sweep.py, grid.py, grid2.py, ends.py). The emulation gives the
bench's codes (17, 18, 17) at the present constant. Bandwidth and peaking are
from the budget's linear loop, which agrees with the bench's .ac within
0.01 MHz and 0.01 dB as built. Peaking was also read at both ends of the
settling step (vtune 0.49 to 0.90 V), where Kvco differs most. Settling is
from the short decks of the settling note, at a largest step of 0.5 ns. All
figures are from the model, and random jitter is an estimate.

| Attempt | Change | Random jitter estimate tt, ss, ff (ps rms) | Bandwidth tt, ss, ff (MHz) | Peaking at lock tt, ss, ff (dB) | Worst peaking incl. step ends (dB) | Settling, worst of up and down, tt, ss, ff (us) |
|---|---|---|---|---|---|---|
| as built | none | 1.260, 1.096, 1.675 | 2.12, 2.13, 2.28 | 0.74, 0.82, 0.77 | 0.86 | 5.54, 6.72, 4.51 |
| 1a | trim aim 217 to 180 (codes 14, 15, 14) | 1.166, 1.018, 1.502 | 1.75, 1.81, 1.86 | 0.80, 0.71, 0.86 | 0.95 | not run |
| 1b | trim aim 217 to 170 (codes 13, 14, 13) | 1.151, 1.003, 1.463 | 1.63, 1.69, 1.72 | 0.83, 0.72, 0.90 | 1.00 | 5.70, 6.77, 4.64 |
| 2 | R3 17 to 27 kohm | 1.080, 0.950, 1.412 | 2.10, 2.07, 2.30 | 1.04, 1.38, 0.89 | 1.42 (ss, 0.49 V) | 5.37, 6.53, 4.51 |
| 3 | R3 24 kohm, C2 1.0 pF, C1 100 pF | 1.101, 0.961, 1.443 | 2.12, 2.09, 2.31 | 0.89, 1.23, 0.75 | 1.27 | 6.00, 7.10, 5.17 |

- Attempt 1 lowers the trim's aim (GAIN_SCALE in icp_trim), which lowers the
  crossover at every corner. The oscillator's share rises (0.69 to 0.87 ps at
  ff for 170) while the modulator's falls, so 180 still misses by 0.002 ps and
  170 meets with 0.04 ps to spare. It fails the bandwidth row instead. Kvco
  falls towards the top of the window, and at the settling step's upper end
  (ss, vtune 0.85 V, 66 MHz/V) the bandwidth is already 1.47 MHz as built.
  With 170 it is 1.12 MHz there. Rejected.
- Attempt 2 lowers the third pole alone, keeping the trim and the crossover.
  It meets the row at ff with 0.09 ps to spare and keeps bandwidth, peaking
  and settling at every corner. Peaking at ss rises to 1.38 dB at lock and
  1.42 dB at the low end of the step, against 1.5.
- Attempt 3 shares the pole movement between R3 and C2 and moves the zero
  down with C1, for more peaking margin (1.27 dB worst) at the cost of
  0.03 ps of jitter margin and about 0.5 us of settling. A grid of R3, C3, C2
  and C1 (grid2.py) found no combination with worst peaking below 1.3 dB and
  ff jitter below 1.44 ps.

## Where it stands

The row can be met at the lock point in the model, but only with small
margins on both sides, because the passive corners spread every filter
singularity by ±19 % while the trim holds only the crossover. Attempt 2 is
the smallest change: R3 (rppd, w 1 um) from l = 66 um to l = 105 um, about
27.1 kohm at typical, to lower the third pole to about 4.2 MHz at tt and
5.5 MHz at ff.

Attempt 2 was also run through the bench's own decks on the recorded
characterisations, with R3 scaled by 27/17 and nothing else changed. The
bench's .ac (`build/work/S/ac_check.py r27k r3=27e3`, folders
build/work/S/ac/C_r27k) gives 2.101 MHz and 1.038 dB at tt, 2.073 MHz and
1.369 dB at ss, and 2.299 MHz and 0.881 dB at ff. The steps deck at a largest
step of 0.7 ns (`build/work/S/full_steps.py C r27k_max07 0.7e-9 r3=27e3`,
folders build/work/S/steps/C_r27k_max07) gives settle_us = 6.530 at ss and
4.564 at ff, with lock held and the band kept. It was not run at tt. The
cold starts and the monitor cases were not rerun, and the filter change was
not tried in the schematic.

## Adopted

Attempt 2 went into the schematic (cells/lpf.sch, R3 105 um long, about
27 kohm). The `model` bench on the committed code then gave, from the model:
random jitter (estimate) 0.949 ps at ss and 1.409 ps at ff, bandwidth 2.07 and
2.30 MHz, peaking 1.38 and 0.88 dB (`signoff sim signoff/kakariki.toml model
--corner ss` and `--corner ff`, build/work/me/model_ss and model_ff). tt was
not rerun before CI.
