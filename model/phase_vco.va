`include "constants.vams"
`include "disciplines.vams"

module phase_vco(vtune, b4, b3, b2, b1, b0, p3, p2, p1, p0, s1, s0, shift, centre, vdd, vss, phv, phd, fout);
    inout vtune, b4, b3, b2, b1, b0, p3, p2, p1, p0, s1, s0, shift, centre, vdd, vss;
    output phv, phd, fout;
    electrical vtune, b4, b3, b2, b1, b0, p3, p2, p1, p0, s1, s0, shift, centre, vdd, vss, phv, phd, fout;
    electrical swing, lead, wrap, finished, moved, turns, turned;

    // TANK
    // 1/(2 pi f)^2 = L C, with C falling by a unit and rising by a droop
    // squared with the band code, and a cubic in (vtune - vfit) from the varactor
    parameter real q0 = 1.9e-21;
    parameter real qunit = -2.0e-24;
    parameter real qdroop = 0.0;
    parameter real q1 = -9.0e-23;
    parameter real q2 = 0.0;
    parameter real q3 = 0.0;
    parameter real vfit = 0.6;
    parameter real ffixed = 0.0;         // Hz; a positive value replaces the tank, for open-loop cases

    // DIVIDER
    // V(centre) is the run's mean ratio, nmid below; it follows the written
    // N and K so that the nodes of the divider equation stay small.
    parameter real centre0 = 29.34375;   // V(centre) at the start
    parameter integer follow = 1;        // 0 holds the mean ratio fixed, for the operating point and .ac
    parameter real wzero = 0.78;         // divider phase at which P and S change
    parameter real mstart = 0.88;        // carry into the cycle count, where P and S are stable
    parameter real mwidth = 0.74;
    parameter real fdiv = 125e6;
    parameter real start = 0.72;         // divider phase at t = 0, where neither window nor carry moves
    parameter real wrap_rate = 2e8;      // 1/s

    real logic_high, band, q, f, x, nmid, ratio, ramp, phase, window, carry, carry0, u, excess, spun;

    analog begin
        logic_high = max(V(vdd, vss), 0.1);
        x = min(max(V(vtune, vss), 0.1), logic_high - 0.1) - vfit;   // the fit holds inside the rails
        band = (16 * V(b4, vss) + 8 * V(b3, vss) + 4 * V(b2, vss) + 2 * V(b1, vss) + V(b0, vss)) / logic_high;
        q = q0 + qunit * band + qdroop * band * band + q1 * x + q2 * x * x + q3 * x * x * x;
        if (ffixed > 0)
            f = ffixed;
        else
            f = 1 / (2 * `M_PI * sqrt(max(q, 1e-24)));
        f = f * (1 + V(shift, vss));       // relative error, for the monitor's cases
        nmid = V(centre, vss);
        ratio = (32 * V(p3, vss) + 16 * V(p2, vss) + 8 * V(p1, vss) + 4 * V(p0, vss)
                 + 2 * V(s1, vss) + V(s0, vss)) / logic_high;
        // Before the first load P and S read zero. Beyond that, a ratio outside
        // 24 to 36 can only be bits caught switching, and below about 22 it
        // would turn the divider equation singular, so it is clamped.
        if (ratio < 20)
            ratio = nmid;
        else
            ratio = min(max(ratio, 24), 36);

        // DIVIDER PHASE
        // The divider phase solves nmid (phase) + E = oscillator phase, where E
        // adds (ratio - nmid) over a window of each cycle that is zero where P
        // and S change, so every cycle counts exactly 4P + S oscillator periods
        // whatever time steps the simulator takes. The window's integral is in
        // closed form, and the count of finished cycles enters through carry,
        // whose smooth rise lies where the ratio is stable. Tolerances scale
        // with node values, so every node in the equation stays within a few
        // cycles: the unknown is the divider's lead on a ramp, and whole cycles
        // go to wrap, which is constant in lock. A change of nmid is carried by
        // moved, so it leaves the count exact.
        ramp = fdiv * $abstime + start;
        phase = ramp + V(lead, vss) + V(wrap, vss);
        x = 2 * `M_PI * (phase - wzero);
        window = (4.375 * x - 7 * sin(x) + 1.75 * sin(2 * x) - sin(3 * x) / 3 + sin(4 * x) / 32)
                 / (2 * `M_PI * 4.375);
        u = min((phase - mstart - floor(phase - mstart)) / mwidth, 1);
        carry = floor(phase - mstart) + u - sin(2 * `M_PI * u) / (2 * `M_PI);
        excess = V(lead, vss) - min(max(V(lead, vss), -1), 1);

        // Inside idt(), ddt() takes its first step from zero rather than from
        // the operating point, so each differentiated quantity has its value
        // at the start taken off.
        u = min((start - mstart - floor(start - mstart)) / mwidth, 1);
        carry0 = floor(start - mstart) + u - sin(2 * `M_PI * u) / (2 * `M_PI);

        // Each ddt() below is an unknown of its own, held to a relative and a
        // small absolute tolerance. The rate of carry falls to zero in every
        // cycle and peaks near 3e8 per second, so both rates are taken per
        // divider period, of order one, to give the absolute tolerance a size
        // that Newton can meet at the short steps after a breakpoint.
        V(swing, vss) <+ idt(f - nmid * (fdiv + wrap_rate * excess), 0);
        V(finished, vss) <+ idt((ratio - nmid) * fdiv * ddt((carry - carry0) / fdiv), 0);
        if (follow)
            V(moved, vss) <+ idt(fdiv * ddt((nmid - centre0) / fdiv) * (V(lead, vss) - window + carry), 0);
        else
            V(moved, vss) <+ 0;
        I(lead, vss) <+ nmid * V(lead, vss) + (ratio - nmid) * (window - carry)
                        + V(finished, vss) - V(swing, vss) - V(moved, vss);
        V(wrap, vss) <+ idt(wrap_rate * excess, 0);

        // OSCILLATOR PHASE
        // The oscillator's own phase is kept as its lead on a ramp at centre0
        // times fdiv, with whole cycles moved to turned, because an integral
        // of the absolute frequency reaches millions of cycles in a cold start
        // and its tolerances then scale with it.
        spun = V(turns, vss) - min(max(V(turns, vss), -1), 1);
        V(turns, vss) <+ idt(f - centre0 * fdiv - wrap_rate * spun, 0);
        V(turned, vss) <+ idt(wrap_rate * spun, 0);

        V(phd, vss) <+ phase;
        V(phv, vss) <+ centre0 * fdiv * $abstime + V(turns, vss) + V(turned, vss);
        V(fout, vss) <+ f * 1e-9;
    end
endmodule
