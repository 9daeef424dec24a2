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
  // half-weight terms below stay exact integers.
  localparam int W = 24;
  localparam logic signed [W-1:0] HALF = W'(1) <<< 18;

  logic [22:0] lfsr;
  logic signed [W-1:0] k_scaled;    // 2K
  logic signed [3:0] dither;        // +-1 or 0
  logic signed [W-1:0] s1, s2, s3;  // integrator chain
  logic signed [W-1:0] s1_next, s2_next, s3_base;
  logic signed [W-1:0] v;
  logic signed [2:0] level;
  logic [5:0] ratio;

  // INPUT WITH DITHER
  // The input is x = 2 (2K + dither), with the dither +-2^-18, half an LSB of
  // K, so it has zero mean. 2K and the dither stay separate operands in every
  // sum below, so that no carry chain forms x ahead of them.
  assign k_scaled = $signed({7'b0, k}) <<< 1;
  assign dither = dither_en ? (lfsr[0] ? 4'sd1 : -4'sd1) : 4'sd0;

  // LOOP FILTER
  // y - x = NTF e with NTF = (1 - z^-1)^3 / (1 - z^-1 + z^-2 / 2) and e = yq - v,
  // where yq is the decision in the units above. Then v = x + L (x - yq) with
  // L = (2z^-1 - 2.5z^-2 + z^-3) / (1 - z^-1)^3, built as three delaying
  // integrators fed by x - yq with weights 1/2, 3/2 and 2, and v = x + s3.
  // The integrators may wrap, which is harmless because every operation on
  // them is exact modulo 2^W.
  //
  // Only s3 waits for the quantizer, and its share of the decision reaches
  // bits 20 and up alone. s1 and s2 are stored without their share of the
  // latest decision, which all three take a step later from the registered y.
  assign v = (k_scaled <<< 1) + W'(dither * 4'sd2) + s3;
  assign s1_next = s1 + k_scaled + W'(dither) - (W'(y) <<< 18);
  assign s2_next = s2 + s1 + k_scaled + (k_scaled <<< 1) + W'(dither * 4'sd3) - (W'(y) <<< 20);
  assign s3_base = s3 + s2 + (k_scaled <<< 2) + W'(dither * 4'sd4) - 3 * (W'(y) <<< 18);

  // QUANTIZER
  always_comb begin
    level = 3'sd3;
    if (v < 5 * HALF) level = 3'sd2;
    if (v < 3 * HALF) level = 3'sd1;
    if (v < HALF) level = 3'sd0;
    if (v < -HALF) level = -3'sd1;
    if (v < -3 * HALF) level = -3'sd2;
  end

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
      {s1, s2, s3} <= '0;
      y <= '0;
    end else begin
      lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      s1 <= s1_next;
      s2 <= s2_next;
      s3 <= {s3_base[W-1:20] - 4'(level), s3_base[19:0]};
      y <= level;
    end
  end

endmodule
