// Steps the divider through every ratio from 26 to 33, for the divider testbench.
`timescale 1ns / 1ps

module ratio_steps_cosim (
    input  logic [0:0] din,   // div
    output logic [5:0] dout   // p[3:0], s[1:0]
);

  logic [2:0] step = 3'd0;
  logic [5:0] ratio;

  // The ratio moves on div's falling edge, as the modulator's does.
  always_ff @(negedge din[0]) step <= step + 3'd1;

  assign ratio = 6'd26 + 6'(step);
  assign dout = ratio;

endmodule
