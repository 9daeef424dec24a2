# Modulator: the loop retimed for the slow corner

## What failed

The `flow` bench gave -0.212 ns of setup slack at the slow Liberty corner
(1.08 V, 125 C) with the div clock at 6.9 ns. The three failing endpoints were
the error register e1 of the modulator, reached from x2 and from the dither
generator. In the error-feedback form the loop formed v from eight terms, then
compared it with the five thresholds, then subtracted it from the decision, all
in one divider period and about 30 cells deep. The flow's repair stopped at
-0.16 ns after the clock tree.

## Fix

The filter is unchanged, only its state is chosen differently. With
NTF = (1 - z^-1)^3 / (1 - z^-1 + z^-2/2) and e = yq - v, the quantizer input is
v = x + L (x - yq) with L = (2z^-1 - 2.5z^-2 + z^-3) / (1 - z^-1)^3, and L is a
chain of three delaying integrators fed by x - yq with weights 1/2, 3/2 and 2.
The output of the last one, s3, is the whole of v except the input, so only a
two-term sum (three with the dither) lies ahead of the quantizer.

- The current decision enters s3 as a multiple of 2^20, so it is subtracted from
  bits 20 to 23 of an otherwise finished sum.
- s1 and s2 are stored without their share of the latest decision. All three
  integrators take that share one step later from the registered output y,
  so the updates of s1 and s2 never wait for the quantizer.
- 2K and the dither are separate operands of every sum, so no carry chain forms
  x first.

Every operation is exact modulo 2^24 (x is even, so the half weights leave no
remainder), and the integrators may wrap. v modulo 2^24 is therefore the old v,
and the output is the same sequence with the same latency. The module keeps
its ports, the registered y and the dither generator.

## Checks

- tests/test_dsm3_model.py, unchanged: four fractions, 4096 outputs each, equal
  to model/dsm3.py.
- `make test-rtl`, with tb/dsm3_tb.sv unchanged: PASS, with the same mean errors
  and output ranges as before, and the logic bench's 58 cases without a failure.
- A development testbench, not kept because it needs the previous RTL, ran the
  previous and the new module side by side in Verilator for 2,000,000 steps,
  with K changed about every 500 steps (a fifth of those to 0 or 2^17 - 1), N
  about every 4,000, dither_en toggled about every 7,000 and a reset about every
  100,000 (5,006 input changes in all). y, P and S matched at every step. The
  same bench ran 300,000 steps in Icarus with no mismatch either.

## Attempts

We ranked the variants before spending a flow run on one. Each estimate is the
flow's synthesis step alone (flow/config.mk and the SDC) followed by OpenSTA at
the slow Liberty with ideal clocks and no wires. For the error-feedback RTL this
estimate gave +0.14 ns where the routed flow gave -0.212 ns. It only ranks
roughly, because ABC's mapping moves a path by a few tenths of a nanosecond
between similar netlists.

| Attempt | Change | Estimate, slow setup (ns) |
|---|---|---|
| 0 | error-feedback form, as before | +0.14 |
| 1 | transposed form (v = x + w1), decision terms in the same sums as the state | -0.09 |
| 2 | transposed form, decision terms added to the top bits of finished sums | +0.53 |
| 3 | as 2, with 4K and the dither as separate operands | +1.64 |
| 4 | integrator chain, decision terms on the top bits of all three | +1.08 |
| 5 | as 4, with s1 and s2 taking the decision a step later from y | +1.56 |
| 6 | as 5, with the integrators held in carry-save form | +2.62 |

In attempt 1 the decision's multiples sat in the same sums as the state, which
synthesis is free to build as one multi-operand adder with the quantizer output
at its start. Writing the decision's share into the top bits of a finished sum
(attempt 2 onwards) keeps it after the sum, and moved the estimate from -0.09 to
+0.53 ns.

Attempt 5 is the committed RTL and went through the flow once. Attempt 6 was not
run through the flow and was not adopted, because attempt 5 met the limit with
72 fewer flip-flops. It removes every carry chain but the one that forms v, and
it is the next step if the div period has to shrink.

## Result

`signoff sim signoff/kakariki.toml flow --corner tt` with attempt 5, routed
design with OpenRCX extraction at both corners:

| Figure | Value |
|---|---|
| slack_slow_setup_ns | 0.6505 (modulator.s2[23], from registers.k_div[1]) |
| slack_slow_hold_ns | 0.2359 |
| slack_fast_setup_ns | 3.0175 |
| slack_fast_hold_ns | 0.097 (modulator.lfsr[19] to lfsr[20]) |
| route_violations | 0 |
| wall, CPU | 30.4 min, 54.5 min |

The worst slow setup path is still in the modulator, now a sum of the integrator
update that does not wait for the quantizer. The next group at the slow corner is
ref, with 0.817 ns (registers.k into search.kept_count). The flow's repair after
global routing went from -0.671 to -0.031 ns on estimated wires, and the final
extraction gave the figure above. The routed netlist holds 7,393 cells on
103,800 um2 (43 % of a 239,207 um2 core).
