* Behavioural stand-ins with the ports of the transistor cells

* OSCILLATOR AND DIVIDER IN THE PHASE DOMAIN
* The divider's output phase is the angle of a unit quadrature pair (x, y)
* turning at 2 pi fvco / N, so no gigahertz waveform is simulated. The
* frequency is a quadratic fit of the oscillator about vfit. N is latched on
* div's rising edge from P and S, as the swallow counter loads them. div rises
* when the angle passes zero. The angle holds until tstart, so a deck can let
* its bias settle with the divider idle. cvar is the varactor's capacitance
* on vtune.
.subckt vcodiv_standin vtune p3 p2 p1 p0 s1 s0 div vdd vss
+ f0=3.668e9 kv=100e6 kv2=0 vfit=0.6 sharp=50 tstart=0 cvar=0.5p
bfreq freq vss v = {f0} + {kv}*(v(vtune)-{vfit}) + {kv2}*(v(vtune)-{vfit})**2
cvar vtune vss {cvar}
aload [p3 p2 p1 p0 s1 s0 div] [dp3 dp2 dp1 dp0 ds1 ds0 ddiv] tobits
.model tobits adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-13 fall_delay=1e-13)
* latches start at N = 29 (P = 7, S = 1)
alatch3 dp3 ddiv NULL NULL lp3 nlp3 latch0
alatch2 dp2 ddiv NULL NULL lp2 nlp2 latch1
alatch1 dp1 ddiv NULL NULL lp1 nlp1 latch1
alatch0 dp0 ddiv NULL NULL lp0 nlp0 latch1
alatchs1 ds1 ddiv NULL NULL ls1 nls1 latch0
alatchs0 ds0 ddiv NULL NULL ls0 nls0 latch1
.model latch0 d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13 ic=0)
.model latch1 d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13 ic=1)
aratio [lp3 lp2 lp1 lp0 ls1 ls0] [r3 r2 r1 r0 rs1 rs0] toanalog
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)
bratio ratio vss v = 32*v(r3) + 16*v(r2) + 8*v(r1) + 4*v(r0) + 2*v(rs1) + v(rs0)
bomega omega vss v = time < {tstart} ? 0 : 2*pi*v(freq) / max(v(ratio), 20)
* unit capacitors of 1 nF keep the currents near 1 A; the deck sets the
* starting angle with .ic on x and y
cx x vss 1n
cy y vss 1n
bx vss x i = 1n*(-v(omega)*v(y) + 1e8*(1 - v(x)**2 - v(y)**2)*v(x))
by vss y i = 1n*(v(omega)*v(x) + 1e8*(1 - v(x)**2 - v(y)**2)*v(y))
* the RC gives the time-step control an edge to follow
bdiv edge vss v = {0.5*vdd}*(1 + tanh({sharp}*v(y)))
rdiv edge div 1k
cdiv div vss 10f
.ends vcodiv_standin

* TRI-STATE DETECTOR
* up and dn are set by rising edges and cleared together after tpfd.
.subckt pfd_standin ref div up upb dn dnb ref_late div_late vdd vss tpfd=0.3e-9
ain [ref div] [dref ddiv] tobits
.model tobits adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-13 fall_delay=1e-13)
aup one dref NULL clear qup nqup flop
adn one ddiv NULL clear qdn nqdn flop
.model flop d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13 ic=0)
aboth [qup qdn] both and2
.model and2 d_and(rise_delay={tpfd} fall_delay=1e-13)
aclear both clear buffer
.model buffer d_buffer(rise_delay=1e-13 fall_delay=1e-13)
aone one pullup
.model pullup d_pullup
aout [qup nqup qdn nqdn] [up upb dn dnb] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=2e-11 t_fall=2e-11)
rref_late ref ref_late 1
rdiv_late div div_late 1
.ends pfd_standin

* CHARGE PUMP
* Ideal currents steered by up and dn, to be replaced by the transistor pump.
.subckt cp_standin up upb dn dnb icode4 icode3 icode2 icode1 icode0 en ib vcp vdd vss icp=160e-6
bpump vss vcp i = {icp}*(v(up) - v(dn))/{vdd}*(v(en) > {0.5*vdd} ? 1 : 0)
.ends cp_standin
