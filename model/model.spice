* Phase-domain loop model: the logic's clock and detector inputs

* EDGES FROM THE PHASES
* Phases are in cycles. ref and mon are square, div is high for the first
* dfall of its cycle, so the modulator (which steps on div's falling edge)
* changes P and S where the oscillator's window is zero. up is high from the
* reference edge for the detector error err (cycles) when the divider lags,
* dn from the divider edge when it leads. late is the 1.2 ns of the detector's
* delay lines, in reference cycles.
.subckt phase_edges phr phd phv err ref div mon ref_late div_late up dn vdd vss sharp=50 dfall=0.70 late=0.15
bref ref vss v = 0.5*v(vdd)*(1 + tanh({sharp}*sin(2*pi*v(phr))))
bdiv div vss v = 0.5*v(vdd)*(1 + tanh({sharp}*(cos(2*pi*(v(phd) - {dfall/2})) - cos(pi*{dfall}))))
bmon mon vss v = 0.5*v(vdd)*(1 + tanh({sharp}*sin(2*pi*v(phv)/32)))
bref_late ref_late vss v = 0.5*v(vdd)*(1 + tanh({sharp}*sin(2*pi*(v(phr) - {late}))))
bdiv_late div_late vss v = 0.5*v(vdd)*(1 + tanh({sharp}*(cos(2*pi*(v(phd) - {late} - {dfall/2})) - cos(pi*{dfall}))))
bup up vss v = (v(phr) - floor(v(phr)) < v(err)) ? v(vdd) : 0
bdn dn vss v = (v(phd) - floor(v(phd)) < -v(err)) ? v(vdd) : 0
.ends phase_edges
