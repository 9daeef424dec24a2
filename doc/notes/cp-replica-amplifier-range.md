# Charge pump: replica amplifier could not reach its output level

## What failed

The first replica amplifier was two five-transistor halves (an NMOS pair on a PMOS mirror and
a PMOS pair on an NMOS mirror) with their outputs tied. A DC sweep of the schematic (exploratory,
pump idle) showed rep 130 mV above vcp at vcp 0.3 V and code 1 at tt, and 200 mV at ff.

## Cause

A five-transistor half can only pull its output as far as its own tail node. At vcp 0.3 V only
the PMOS pair conducts, and its output cannot rise above about 0.65 V, while the gate it drove
needed 0.86 V at code 1. The same halves work for the dummy buffer, where the output equals the
input.

## Fix

The replica amplifier now sums both pairs in diode loads and mirrors them to a push-pull output
(14 devices), so its output can sit anywhere between the rails whatever the input common mode.
The same DC sweep gives |rep - vcp| within 13 mV at every corner, codes 1 to 31 and vcp 0.3 to
0.9 V.
