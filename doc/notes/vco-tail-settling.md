# Slow tail bias after start-up

## What failed

In a 150 ns transient at tt (band 16, vtune 0.6 V) the frequency crept from 3.679 GHz to
3.697 GHz and the supply current fell from 3.0 mA to 2.76 mA, still moving at the end. The
band set bench reads 6 ns to 13 ns after the kick, so it read every band about 20 MHz low.

## Cause

The tail gate was driven straight from the 10 uA diode. With 1200 um^2 of tail gate on that
node its time constant was near 90 ns. The start-up step of the tail node couples into the
gate through the tail's overlap capacitance and then relaxes at that rate. With the gate held
by an ideal source the drift fell to 1.5 MHz over 120 ns.

## Fix

A second mirror stage carries 200 uA (M2 to M5), and the tail diode M5 now drives the tail
gate. The tail was also shortened to L 0.5u, which quarters its gate area. In the same 40 ns
check the frequency is within 0.3 MHz of its final value from 7 ns on. The 200 uA is included
in the supply current that the bench reports.
