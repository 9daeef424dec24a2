# Stand-in divider switched its ratio a nanosecond late

## What failed

The phase-domain stand-in of the oscillator and divider gave divider periods
of 29.872 and 29.125 oscillator cycles where the modulator asked for 30 and 29
(open-loop run of `model/standins.spice` with vtune held at 0.6 V). The closed
behavioural loop still locked, but at vtune 0.595 V instead of 0.600 V.

## Cause

The stand-in latches the ratio on div's rising edge with XSPICE `d_dff` models.
Their output delays (`rise_delay`, `fall_delay`) default to 1 ns, so the new
ratio reached the phase integrator about 0.13 of a divider period late. Setting
`clk_delay` alone did not help, because it is a different parameter.

## Fix

Every `d_dff` in the stand-ins sets `rise_delay` and `fall_delay` to 0.1 ps. The
periods now read 29.998 and 29.002, the rest being the few picoseconds of the
output RC, and the behavioural loop locks at vtune 0.5998 V.
