# swallow: dip on held flop outputs at each rising clock edge

## What failed

With stage-2 and stage-3 devices of equal width (1u in the mc and div flops, 0.5u in the others), an output node O that stays high dipped at every rising clock edge. In exploratory ngspice runs of the draft netlist (1.125 GHz at tt and ff, 1.05 GHz at ss, P = 6 or 8) mcb fell to 0.58 to 0.59 vdd at all three corners and divb to 0.71 vdd. Inside the counter, r2 and r3b fell to 0.57 and 0.54 vdd.

## Cause

When the flop keeps O high, Y must discharge on the rising edge. Until it has, the clocked nmos and the Y nmos of stage 3 both conduct and pull O down. The depth of the dip is set by the race between the stage-2 pull-down and the stage-3 pull-down.

## Fix

The stage-2 evaluate stack was made stronger than the stage-3 pull-down: 2u against 1u in the mc and div flops, and 0.7u against 0.4u in the others. The stage-2 precharge pmos was kept weak (0.3u) so that Y rises only after the stage-3 clock nmos has turned off on the falling edge, which keeps the floating O from losing charge during the low phase.

In the same exploratory setup with the final sizes, mcb now dips to 0.76 vdd at tt, 0.78 at ss and 0.75 at ff, divb to 0.76 to 0.78, and no internal node goes below 0.67 vdd. mc and div themselves move by no more than 2 % of vdd. None of the nodes feeds a flop input during its evaluation: stage 1 only reacts while its clock is low, and the dips end early in the high phase.
