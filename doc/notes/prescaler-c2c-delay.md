# Slow first cml2cmos

## What failed

The first cml2cmos took 273 ps from the crossing of outp and outn to the middle of out at tt and 4.5 GHz (signoff sim of the prescaler bench on an exploratory netlist, build/dev/prescaler/x.toml). That left only 278 ps of the mc window after the edge of out.

## Cause

That version had a CML stage, two 1u/2u self-biased inverters with a weak cross-coupled keeper between them, and an output inverter on each side. The self-biased inverters saw only about 0.2 V either side of their trip point and charged the output inverter's gate with little current while the keeper fought them, so each edge ramped for about 250 ps.

## Fix

One larger self-biased inverter (4u/8u) now drives the counter clock directly. It takes its input from the drain that falls when outp rises, which is pulled down by the tail rather than pulled up by the load, so the rising edge of out starts from the faster edge of the CML stage. The CML stage runs at about 0.4 mA with 1.2 kohm loads. The delay is 99 ps at tt, 124 ps at ss and 80 ps at ff on the schematic netlist (prescaler bench, c2c_delay_ps), and the keeper and the second chain are gone.
