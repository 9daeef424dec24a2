`include "constants.vams"
`include "disciplines.vams"

module loop_filter(vcp, vtune, mid, vss);
    inout vcp, vtune, mid, vss;
    electrical vcp, vtune, mid, vss;

    parameter real r1 = 16.1e3;
    parameter real c1 = 86.4e-12;
    parameter real c2 = 0.85e-12;
    parameter real r3 = 17.2e3;
    parameter real c3 = 0.95e-12;
    parameter real cvar = 0.5e-12;       // varactor on vtune

    analog begin
        I(vcp, mid) <+ V(vcp, mid) / r1;
        I(mid, vss) <+ c1 * ddt(V(mid, vss));
        I(vcp, vss) <+ c2 * ddt(V(vcp, vss));
        I(vcp, vtune) <+ V(vcp, vtune) / r3;
        I(vtune, vss) <+ (c3 + cvar) * ddt(V(vtune, vss));
    end
endmodule
