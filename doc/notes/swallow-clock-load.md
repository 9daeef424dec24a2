# swallow: clk edge too slow with every flop on the pin

## What failed

In the first draft all eight flops were clocked straight from clk. Driven by the kit sg13g2_inv_2 that the testbench uses, clk had a 10-90 % rise time of about 100 ps. In an exploratory ngspice run of the draft netlist at tt (1.125 GHz, P = 8, S = 1) clk to mc fall was 141 ps and clk to div rise 133 ps, and the stage-2 nodes of the mc and div flops crossed half supply 55 ps after clk did.

## Cause

Each flop puts four clocked gates on clk, about 20 um of gate width in all. The real driver, the last stage of cml2cmos, would have to be built larger to give a sharp edge into that load.

## Fix

Only the mc and div flops stay on clk. The three counter bits, the two S register stages and the delayed terminal count run on ckd, the output of a two-inverter buffer (0.3u/0.6u then 1u/2u). Their outputs therefore move after the mc and div flops have sampled them, which keeps the hold margin on the two output flops. The later clock costs setup margin on the paths into the mc and div flops, but little: in exploratory runs at ss the counter still counted right with a 0.70 ns clock period and first failed at 0.60 ns, against the 0.95 ns it needs.

| draft | clk rise 10-90 % | clk to mc fall | clk to div rise |
|---|---|---|---|
| all flops on clk | 100 ps | 141 ps | 133 ps |
| six flops on ckd | 50 ps | 124 ps | 111 ps |

Both rows come from exploratory runs of the schematic-level draft netlist at tt, 1.125 GHz, P = 8, S = 1, before the final sizing. With the final sizes the swallow testbench gives a clk input capacitance of 15 fF and clk to mc of 119 ps at tt.
