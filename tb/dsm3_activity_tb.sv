// Drives the modulator at the loop's fraction to record switching activity.
`timescale 1ns / 1ps

module dsm3_activity_tb;

  logic div = 1'b1;
  logic rst_n = 1'b1;
  logic [3:0] p;
  logic [1:0] s;
  logic signed [2:0] y;

  dsm3 dut (.div, .rst_n, .n(5'd29), .k(17'd45056), .dither_en(1'b1), .p, .s, .y);

  always #4 div = ~div;

  initial begin
    #1 rst_n = 1'b0;
    #2 rst_n = 1'b1;
    #797;
    $dumpfile("dsm3_activity.vcd");
    $dumpvars(0, dut);
    #32768;
    $finish;
  end

endmodule
