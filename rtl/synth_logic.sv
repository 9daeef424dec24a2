// Top of the synthesizer's logic on the reference, divider and monitor clocks.
`timescale 1ns / 1ps

module synth_logic (
    input  logic        ref_clk,     // reference, 125 MHz
    input  logic        div,         // divider output
    input  logic        mon,         // oscillator / 32
    input  logic        ref_late,    // ref delayed 1.2 ns
    input  logic        div_late,    // div delayed 1.2 ns
    input  logic        up,
    input  logic        dn,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [31:0] wdata,
    input  logic        write,
    output logic [31:0] rdata,
    output logic [4:0]  band,
    output logic [4:0]  icode,
    output logic        bias_en,
    output logic        cp_en,
    output logic        force_en,    // vpreset forces vcp to the tap sel
    output logic [1:0]  sel,         // 0.4, 0.5, 0.6, 0.7 VDD
    output logic [3:0]  p,
    output logic [1:0]  s,
    output logic        lock,
    output logic        fault,
    output logic [3:0]  fault_code,
    output logic        mon_flag
);

  localparam logic [3:0] REFERENCE_LOST = 4'd5;

  // RESETS
  // Each domain's reset is asserted at once and released on its own clock.
  logic [1:0] ref_reset, div_reset, mon_reset;
  logic rst_ref_n, rst_div_n, rst_mon_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset <= '0;
    else ref_reset <= {ref_reset[0], 1'b1};

  always_ff @(negedge div or negedge rst_n)
    if (!rst_n) div_reset <= '0;
    else div_reset <= {div_reset[0], 1'b1};

  always_ff @(posedge mon or negedge rst_n)
    if (!rst_n) mon_reset <= '0;
    else mon_reset <= {mon_reset[0], 1'b1};

  assign rst_ref_n = ref_reset[1];
  assign rst_div_n = div_reset[1];
  assign rst_mon_n = mon_reset[1];

  // BLOCKS
  logic [4:0] n, n_div;
  logic [16:0] k, k_div;
  logic dither_div, ratio_accepted, ratio_written, refused;
  logic result, count_flag, ref_lost, ref_lost_sync, mon_lost, window_restart;
  logic [11:0] count, kept_count;
  logic search_start, search_done, search_restart;
  logic calibration_abort, trim_start, trim_busy, trim_restart, trim_done, trim_out_of_range;
  logic signed [11:0] trim_difference;
  logic close_restart, detect_enable, lock_detected, lock_lost;
  logic sequencer_cp_en, sequencer_lock, sequencer_fault, status_lock, status_fault;
  logic [3:0] sequencer_fault_code, status_fault_code, state;
  logic signed [2:0] modulator_out;

  assign window_restart = ratio_accepted || search_restart || trim_restart || close_restart;

  regs registers (
      .ref_clk, .rst_ref_n, .div, .rst_div_n, .addr, .wdata, .write, .rdata,
      .lock(status_lock), .fault(status_fault), .fault_code(status_fault_code), .state, .mon_flag, .mon_count(count), .band, .icode,
      .trim_diff(trim_difference), .kept_count,
      .n, .k, .ratio_accepted, .ratio_written, .refused, .n_div, .k_div, .dither_div
  );

  monitor frequency_monitor (
      .ref_clk, .rst_ref_n, .mon, .rst_mon_n, .n, .k, .restart(window_restart),
      .result, .count, .flag(count_flag), .ref_lost, .ref_lost_sync, .mon_lost
  );

  band_search search (
      .ref_clk, .rst_ref_n, .start(search_start), .abort(calibration_abort), .target({n, 17'b0} + {5'b0, k}),
      .result, .count, .band, .restart(search_restart), .done(search_done), .kept_count
  );

  icp_trim trim (
      .ref_clk, .rst_ref_n, .start(trim_start), .abort(calibration_abort), .n, .k, .result, .count,
      .busy(trim_busy), .sel, .restart(trim_restart), .done(trim_done),
      .out_of_range(trim_out_of_range), .icode, .difference(trim_difference)
  );

  lock_detect detector (
      .ref_clk, .rst_ref_n, .ref_late, .div_late, .up, .dn, .enable(detect_enable),
      .ratio_written(ratio_accepted), .result, .flag(count_flag), .lock(lock_detected), .lost(lock_lost)
  );

  sequencer control (
      .ref_clk, .rst_ref_n, .n, .k, .ratio_accepted, .ratio_written, .refused,
      .search_done, .band, .kept_count, .trim_done, .trim_out_of_range, .icode, .trim_difference,
      .lock_detected, .lock_lost, .ref_lost(ref_lost_sync), .mon_lost,
      .bias_en, .cp_en(sequencer_cp_en), .force_en, .search_start, .trim_start, .calibration_abort,
      .close_restart, .detect_enable, .lock(sequencer_lock), .fault(sequencer_fault),
      .fault_code(sequencer_fault_code), .state
  );

  dsm3 modulator (
      .div, .rst_n(rst_div_n), .n(n_div), .k(k_div), .dither_en(dither_div), .p, .s, .y(modulator_out)
  );

  // OUTPUTS
  // With the reference stopped the reference domain is frozen, so the
  // monitor's own flag takes lock and the pump down directly.
  assign mon_flag = count_flag;
  assign cp_en = sequencer_cp_en && !ref_lost;
  assign lock = sequencer_lock && !ref_lost;
  assign fault = sequencer_fault || ref_lost;
  assign fault_code = ref_lost ? REFERENCE_LOST : sequencer_fault_code;

  // STATUS reads the synchronised flag, so that a read in the cycle where the
  // monitor's flag changes cannot mix two fault codes.
  assign status_lock = sequencer_lock && !ref_lost_sync;
  assign status_fault = sequencer_fault || ref_lost_sync;
  assign status_fault_code = ref_lost_sync ? REFERENCE_LOST : sequencer_fault_code;

  logic unused;
  assign unused = ^{trim_busy, modulator_out};

endmodule
