// Lock and loss of lock from the detector's pulse lengths and the monitor.
`timescale 1ns / 1ps

module lock_detect (
    input  logic ref_clk,
    input  logic rst_ref_n,
    input  logic ref_late,
    input  logic div_late,
    input  logic up,
    input  logic dn,
    input  logic enable,          // loop closed
    input  logic ratio_written,   // starts the settling allowance
    input  logic result,          // monitor window done
    input  logic flag,            // that window was off target
    output logic lock,
    output logic lost             // one cycle, lock dropped
);

  localparam int QUIET_CYCLES = 512;
  localparam int LONG_RUN = 4;
  // A 0.25 step's detector error stays near 1 ns for about 2 us, so pulse
  // length is ignored for 8 us after an accepted write.
  localparam int SETTLE_CYCLES = 1024;

  // PULSE SAMPLES
  // up is still high 1.2 ns after ref only when the divider lags, and dn
  // 1.2 ns after div only when it leads, so each sample marks a long pulse.
  logic up_late, dn_late;

  always_ff @(posedge ref_late or negedge rst_ref_n)
    if (!rst_ref_n) up_late <= 1'b0;
    else up_late <= up;

  always_ff @(posedge div_late or negedge rst_ref_n)
    if (!rst_ref_n) dn_late <= 1'b0;
    else dn_late <= dn;

  logic up_meta, up_sync, dn_meta, dn_sync, long_pulse;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      {up_meta, up_sync, dn_meta, dn_sync} <= '0;
    end else begin
      up_meta <= up_late;
      up_sync <= up_meta;
      dn_meta <= dn_late;
      dn_sync <= dn_meta;
    end
  end

  assign long_pulse = up_sync || dn_sync;

  // LOCK STATE
  logic [9:0] quiet;
  logic [2:0] long_run;
  logic [10:0] settle;
  logic ignore_window, clean, drop;

  assign drop = lock && ((settle == '0 && long_run == 3'(LONG_RUN - 1) && long_pulse)
                         || (result && flag && !ignore_window));

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      quiet <= '0;
      long_run <= '0;
      settle <= '0;
      ignore_window <= 1'b0;
      clean <= 1'b0;
      lock <= 1'b0;
      lost <= 1'b0;
    end else begin
      lost <= 1'b0;

      if (ratio_written) settle <= 11'(SETTLE_CYCLES);
      else if (settle != '0) settle <= settle - 11'd1;

      if (ratio_written) ignore_window <= 1'b1;
      else if (result) ignore_window <= 1'b0;

      if (!enable) begin
        quiet <= '0;
        long_run <= '0;
        clean <= 1'b0;
        lock <= 1'b0;
      end else if (drop) begin
        quiet <= '0;
        long_run <= '0;
        clean <= 1'b0;
        lock <= 1'b0;
        lost <= 1'b1;
      end else begin
        if (settle != '0) begin
          long_run <= '0;
        end else if (long_pulse) begin
          quiet <= '0;
          if (long_run != 3'(LONG_RUN)) long_run <= long_run + 3'd1;
        end else begin
          long_run <= '0;
          if (quiet != 10'(QUIET_CYCLES)) quiet <= quiet + 10'd1;
        end

        if (result && !ignore_window) clean <= !flag;

        if (quiet == 10'(QUIET_CYCLES) && clean) lock <= 1'b1;
      end
    end
  end

endmodule
