// Frequency monitor counting div32 over 2048 reference cycles, with both clock watchdogs.
`timescale 1ns / 1ps

module monitor (
    input  logic        ref_clk,
    input  logic        rst_ref_n,
    input  logic        mon,
    input  logic        rst_mon_n,
    input  logic [4:0]  n,
    input  logic [16:0] k,
    input  logic        restart,      // start a new window now
    output logic        result,       // one cycle, count and flag valid
    output logic [11:0] count,        // mon edges in the last window
    output logic        flag,         // last window beyond 0.25 % of its target
    output logic        ref_lost,     // mon domain, no reference edge for 16 mon cycles
    output logic        ref_lost_sync,
    output logic        mon_lost      // no mon edge for 32 reference cycles
);

  localparam int WINDOW = 2048;
  localparam int REF_TIMEOUT = 16;
  localparam int MON_TIMEOUT = 32;

  // MON DOMAIN: GRAY COUNTER
  logic [11:0] binary_mon, binary_next, gray_mon;
  assign binary_next = binary_mon + 12'd1;

  always_ff @(posedge mon or negedge rst_mon_n) begin
    if (!rst_mon_n) begin
      binary_mon <= '0;
      gray_mon <= '0;
    end else begin
      binary_mon <= binary_next;
      gray_mon <= binary_next ^ (binary_next >> 1);
    end
  end

  // MON DOMAIN: REFERENCE WATCHDOG
  logic ref_toggle;
  logic toggle_meta, toggle_sync, toggle_last;
  logic [4:0] ref_idle;

  always_ff @(posedge mon or negedge rst_mon_n) begin
    if (!rst_mon_n) begin
      {toggle_meta, toggle_sync, toggle_last} <= '0;
      ref_idle <= '0;
      ref_lost <= 1'b0;
    end else begin
      toggle_meta <= ref_toggle;
      toggle_sync <= toggle_meta;
      toggle_last <= toggle_sync;
      if (toggle_sync != toggle_last) ref_idle <= '0;
      else if (ref_idle != 5'(REF_TIMEOUT)) ref_idle <= ref_idle + 5'd1;
      ref_lost <= ref_idle == 5'(REF_TIMEOUT);
    end
  end

  // REF DOMAIN: SYNCHRONIZERS
  logic [11:0] gray_meta, gray_sync, gray_last, binary_ref, window_start;
  logic lost_meta;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      ref_toggle <= 1'b0;
      {gray_meta, gray_sync, gray_last} <= '0;
      lost_meta <= 1'b0;
      ref_lost_sync <= 1'b0;
    end else begin
      ref_toggle <= ~ref_toggle;
      gray_meta <= gray_mon;
      gray_sync <= gray_meta;
      gray_last <= gray_sync;
      lost_meta <= ref_lost;
      ref_lost_sync <= lost_meta;
    end
  end

  always_comb
    for (int bit_index = 0; bit_index < 12; bit_index++)
      binary_ref[bit_index] = ^(gray_sync >> bit_index);

  // REF DOMAIN: MON WATCHDOG
  logic [5:0] mon_idle;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      mon_idle <= '0;
      mon_lost <= 1'b0;
    end else begin
      if (gray_sync != gray_last) mon_idle <= '0;
      else if (mon_idle != 6'(MON_TIMEOUT)) mon_idle <= mon_idle + 6'd1;
      mon_lost <= mon_idle == 6'(MON_TIMEOUT);
    end
  end

  // REF DOMAIN: WINDOW
  logic [10:0] cycle;
  logic window_end;
  logic [11:0] window_count;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      cycle <= '0;
      window_start <= '0;
      window_end <= 1'b0;
      window_count <= '0;
    end else begin
      window_end <= 1'b0;
      if (restart) begin
        cycle <= '0;
        window_start <= binary_ref;
      end else begin
        cycle <= cycle + 11'd1;
        if (cycle == 11'(WINDOW - 1)) begin
          window_start <= binary_ref;
          window_count <= binary_ref - window_start;
          window_end <= 1'b1;
        end
      end
    end
  end

  // REF DOMAIN: COMPARE
  // Counts and target are held in units of 1/2048 count, where the target is
  // exactly N 2^17 + K. The threshold T (2^-9 + 2^-11 + 2^-15 + 2^-16) is
  // 0.2487 % of the target.
  logic [21:0] target;
  logic [21:0] threshold;
  logic signed [23:0] offset;
  logic [23:0] offset_size;
  logic judge;

  assign target = {n, 17'b0} + {5'b0, k};
  assign offset_size = offset[23] ? -offset : offset;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      threshold <= '0;
      offset <= '0;
      judge <= 1'b0;
      result <= 1'b0;
      count <= '0;
      flag <= 1'b0;
    end else begin
      threshold <= (target >> 9) + (target >> 11) + (target >> 15) + (target >> 16);
      offset <= $signed({1'b0, window_count, 11'b0}) - $signed({2'b0, target});
      judge <= window_end && !restart;
      result <= 1'b0;
      if (judge && !restart) begin
        result <= 1'b1;
        count <= window_count;
        flag <= offset_size > {2'b0, threshold};
      end
    end
  end

endmodule
