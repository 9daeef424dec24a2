* Pulse-swallow divider: 4/5 prescaler, converter, P and S counters
.subckt divider clkp clkn p3 p2 p1 p0 s1 s0 div ib_pre ib_c2c vdd vss
xprescaler clkp clkn mc outp outn ib_pre vdd vss prescaler
xconvert outp outn clk ib_c2c vdd vss cml2cmos
xcount clk p3 p2 p1 p0 s1 s0 mc div vdd vss swallow

* WIRE ESTIMATES
* 0.2 fF/um on the modulus-control return and the counters' clock
cmc mc vss 10f
cclk clk vss 6f
coutp outp vss 4f
coutn outn vss 4f
.ends divider
