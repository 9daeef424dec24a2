# Charge pump: code 31 read 8 % low

## What failed

An intermediate trim used PMOS unit sources with 0.5u NMOS bit switches feeding the DN reference
diode. The cp bench on the schematic at tt gave i_code31_ua 285 against 310 expected.

## Cause

At code 31 the DN reference diode rose to 0.62 V. The NMOS bit switches then had only 0.58 V of
gate drive above a source at 0.62 V and dropped 0.4 V, which pushed the PMOS unit sources into
triode (an exploratory DC run showed their drains at 1.02 V).

## Fix

Wider switches (2u a unit) restored 309.9 uA. The trim was later rebuilt as switched resistors
with the switches at ground (see the note on trim linearity), where every switch has the full
gate drive and its resistance is 2 % of its resistor at every code.
