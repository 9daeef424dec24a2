# Buffer gate bias too low for the tail

## What failed

The first prototype of vcobuf biased the AC-coupled gates at 0.625 vdd (0.75 V). In an exploratory ngspice run at tt (3.6 GHz, 0.3 V tank amplitude) the common source node fell to 0.12 V where the pair currents cross, which put the tail mirror in triode.

## Cause

A w=20u pair needs about 0.63 V of gate-source voltage at 0.75 mA per side, because the threshold of sg13_lv_nmos at minimum length is close to 0.45 V. At a 0.75 V gate bias this leaves too little for the tail.

## Fix

The divider was changed to 20k over 60k, which sets the gates at 3/4 vdd (0.9 V at tt). In the buffers testbench on the schematic netlist the lowest tail voltage is then 0.21 V at tt, 0.17 V at ss and 0.27 V at ff (vcobuf), and 0.20, 0.16 and 0.25 V (outbuf). The divider tracks vdd, so the margin between gate and drain is kept at every supply.
