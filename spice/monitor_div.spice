* Monitor divider: the oscillator divided by 32 for the frequency monitor
.subckt monitor_div inp inn mon ib vdd vss
xdiv32 inp inn mon ib vdd vss div32

* WIRE ESTIMATES
* mon runs about 200 um to the monitor's counter
cmon mon vss 40f
.ends monitor_div
