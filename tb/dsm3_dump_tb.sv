// Prints the modulator's first outputs for comparison with the bit-exact model.
`timescale 1ns / 1ps

module dsm3_dump_tb;

  logic div = 1'b1;
  logic rst_n = 1'b1;
  logic [16:0] k;
  logic [3:0] p;
  logic [1:0] s;
  logic signed [2:0] y;

  dsm3 dut (.div, .rst_n, .n(5'd29), .k, .dither_en(1'b1), .p, .s, .y);

  initial begin
    if (!$value$plusargs("k=%d", k)) k = 17'd45056;
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    repeat (4096) begin
      #4 div = 1'b0;
      #1 $display("y %0d", y);
      #3 div = 1'b1;
    end
    $finish;
  end

endmodule
