# Detector and pump: static phase error at ss with mismatch

## What failed

The `pfdcp` bench at ss with ten mismatch samples (`signoff sim --corner ss --samples 10`,
schematic) read static_phase_ps of 32.1, 26.6, -17.9, 21.8, 20.3, 45.6, 57.8, 45.1 and
16.7 over samples 1 and 3 to 10, against the specification's 50 ps. Sample 2 gave no figure,
because its first detector deck stopped at the operating point ("timestep too small ...
trouble with node ref_in"). Without mismatch the same run reads 27.0 ps at ss, 11.9 ps at
tt and 8.3 ps at ff.

## Cause

The static phase error is the offset at which the pump's net charge per reference cycle is
zero. It has two parts of about the same size at ss:

- The pump's charge asymmetry at vcp 0.9 V, where the UP source has about 0.24 V left and
  is short of headroom. Without mismatch it reads -5.5 % at 0.9 V against -0.4 % at 0.3 and
  0.6 V. Times the 500 ps reset overlap at ss, that alone is 27 ps.
- The difference between the up and dn pulse widths at zero offset, which comes from
  mismatch in the kit flip-flops, the drivers and the pump's switch gates. It spreads by up
  to 29 ps between samples at ss. Sample 7 reads dn 27.5 ps wider than up, which adds
  -5.4 % to the asymmetry at 0.9 V and gives 57.8 ps.

The overlap itself is set by the kit flip-flop's reset-to-Q delay (379 ps at ss) and the
reset path. The buffer in that path sets the detector's linearity (see the note
"PFD: width error on the late input"), so it was kept.

The failed operating point belongs to the bench. The detector's flip-flops have two stable
states, and the solver found no consistent one for sample 2.

## Attempts

| Change | Run | Result |
|---|---|---|
| `rshunt=1e10` on the detector decks | sample 2's skew deck at ss, rerun by hand with its signoff header and netlist | solved by gmin stepping in 5 s; without the option it still fails |
| UP source, its reference and its replica at twice the width, the latter two with 10u fingers | exploratory zero-offset run at ss without mismatch, vcp 0.9 V only | net charge -0.92 fC against -2.88 fC before, about 8 ps against 26 ps |
| UP switch, its dummy and its replica at twice the width | the same exploratory run | -1.64 fC, about 15 ps |
| UP source 320u (64 fingers), reference and replica 80u (16 fingers), 5u fingers throughout | `signoff sim --corner ss --samples 10`, schematic, stopped after three results | 44.06 ps without mismatch (-8.87 % at 0.9 V), 46.86 ps in sample 1, -30.67 ps at 0.3 V in sample 2 |

The second row was measured at 0.9 V only, and its reference and replica had wider fingers
than the source. That gives a fixed ratio error between UP and DN, which happened to cancel
the loss of headroom at 0.9 V and would have shown up at 0.3 V. With equal fingers the wider
source made the asymmetry at 0.9 V worse, not better. Why was not checked. The pump was
returned to its earlier sizes.

The bench keeps `rshunt=1e10`. It puts 100 pS on every node, 90 pA at vcp 0.9 V, far below
the search's charge tolerance of 2 ps of pump current.

## Result

With the bench change and the circuit as before, `signoff sim --corner ss --samples 10` on the
schematic reads (sample "none" is the corner without mismatch):

| Sample | static_phase_ps | Worst at vcp (V) |
|---|---|---|
| none | 26.97 | 0.9 |
| 1 | 31.94 | 0.9 |
| 2 | -32.60 | 0.3 |
| 3 | -17.92 | 0.3 |
| 4 | 21.73 | 0.9 |
| 5 | 20.26 | 0.9 |
| 6 | 45.86 | 0.9 |
| 7 | 57.69 | 0.9 |
| 8 | 44.68 | 0.9 |
| 9 | 16.68 | 0.9 |
| 10 | 26.52 | 0.9 |

Every sample now gives a figure. Sample 7 still misses the 50 ps limit by 7.7 ps, and the other
figures moved by 0.4 ps at most with the shunt. The tt and ff runs with mismatch were not
made.

## Still open

Three changes to the circuit (the second to fourth rows of the table of
attempts) have not held the row at ss; the best figure stays 57.7 ps
(sample 7, vcp 0.9 V) with the pump at its earlier sizes, and the row stays
listed in signoff/pending. What remains to try:

- The wider UP switches (third row), on the schematic and at every vcp, with the detector's
  bench rerun, because the switch gates are the detector's load.
- Larger devices in the detector's up and dn drivers and their complements, with matched
  loads, against the width spread between samples.
