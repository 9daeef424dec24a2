// Third-order single-loop delta-sigma modulator with dither and pulse-swallow encoding.
`timescale 1ns / 1ps

module dsm3 #(
    parameter logic [22:0] SEED = 23'h5a3c1f  // dither generator start state, never zero
) (
    input  logic        div,        // divider output, modulator steps on its falling edge
    input  logic        rst_n,
    input  logic [4:0]  n,          // integer ratio, 28 to 30
    input  logic [16:0] k,          // fraction, K / 2^17
    input  logic        dither_en,
    output logic [3:0]  p,          // prescaler cycles per output cycle
    output logic [1:0]  s,          // of which divide by 5
    output logic signed [2:0] y     // modulator output, -2 to +3
);

  // Internal quantities are in units of 2^-19 of a ratio step, so that the
  // half-weight feedback term below stays an exact integer.
  localparam int W = 24;
  localparam logic signed [W-1:0] HALF = W'(1) <<< 18;

  logic [22:0] lfsr;
  logic signed [W-1:0] x, x1, x2;  // input now and one and two steps back
  logic signed [W-1:0] y1, y2;     // output one and two steps back, scaled
  logic signed [W-1:0] e1, e2, e3; // quantizer error, scaled
  logic signed [W-1:0] v, e, yq;
  logic signed [2:0] level;
  logic [5:0] ratio;

  // INPUT WITH DITHER
  // The dither is +-2^-18, half an LSB of K, so it has zero mean.
  assign x = ($signed({7'b0, k}) <<< 2) + (dither_en ? (lfsr[0] ? W'(2) : -W'(2)) : W'(0));

  // LOOP FILTER
  // y - x = NTF e with NTF = (1 - z^-1)^3 / (1 - z^-1 + z^-2 / 2), written so
  // that only past inputs, outputs and errors are fed back.
  assign v = x + (y1 - x1) - ((y2 - x2) >>> 1) - (e1 <<< 1) - e1 + (e2 <<< 1) + e2 - e3;

  // QUANTIZER
  always_comb begin
    level = 3'sd3;
    if (v < 5 * HALF) level = 3'sd2;
    if (v < 3 * HALF) level = 3'sd1;
    if (v < HALF) level = 3'sd0;
    if (v < -HALF) level = -3'sd1;
    if (v < -3 * HALF) level = -3'sd2;
  end

  assign yq = W'(level) <<< 19;
  assign y1 = W'(y) <<< 19;
  assign e = yq - v;

  // PULSE-SWALLOW ENCODING
  // P and S follow the registered output, so they hold the integer ratio
  // through reset and settle long before swallow loads them.
  assign ratio = 6'(n) + 6'(y);
  assign p = ratio[5:2];
  assign s = ratio[1:0];

  // STATE
  always_ff @(negedge div or negedge rst_n) begin
    if (!rst_n) begin
      lfsr <= SEED;
      {x1, x2, y2, e1, e2, e3} <= '0;
      y <= '0;
    end else begin
      lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      x1 <= x;
      x2 <= x1;
      y2 <= y1;
      e1 <= e;
      e2 <= e1;
      e3 <= e2;
      y <= level;
    end
  end

endmodule
