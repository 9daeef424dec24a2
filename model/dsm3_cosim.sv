// Modulator wrapped with one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module dsm3_cosim (
    input  logic [24:0] din,   // div, rst_n, dither_en, n[4:0], k[16:0]
    output logic [8:0]  dout   // p[3:0], s[1:0], y[2:0]
);

  logic [3:0] p;
  logic [1:0] s;
  logic signed [2:0] y;

  dsm3 modulator (
      .div(din[24]),
      .rst_n(din[23]),
      .dither_en(din[22]),
      .n(din[21:17]),
      .k(din[16:0]),
      .p(p),
      .s(s),
      .y(y)
  );

  assign dout = {p, s, y};

endmodule
