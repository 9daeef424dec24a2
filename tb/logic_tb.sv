// Self-checking testbench of the whole logic with its loops closed around a behavioural plant.
`timescale 1ns / 1ps

module logic_tb;

  localparam real REF_MHZ = 125.0;
  localparam int ONE_K = 131072;
  localparam real LOCK_TIMEOUT = 1.2e6;   // ns, calibration and first lock

  // DEVICE AND PLANT
  logic rst_n = 1'b1;
  logic [3:0] addr = '0;
  logic [31:0] wdata = '0;
  logic write = 1'b0;
  logic [31:0] rdata;
  logic [4:0] band, icode;
  logic bias_en, cp_en, force_en, lock, fault, mon_flag;
  logic [1:0] sel, s;
  logic [3:0] p, fault_code;
  logic ref_clk, ref_late, div, div_late, mon, up, dn;

  logic_plant plant (.*);
  synth_logic dut (.*);

  int failures = 0;
  string tables;

  // REPORTING
  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      $display("PASS %s (%s)", name, detail);
    end else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // REGISTER PORT
  task automatic write_register(input logic [3:0] where, input logic [31:0] value);
    @(negedge ref_clk);
    addr = where;
    wdata = value;
    write = 1'b1;
    @(negedge ref_clk);
    write = 1'b0;
    addr = '0;
  endtask

  task automatic read_register(input logic [3:0] where, output logic [31:0] value);
    addr = where;
    #0.1;
    value = rdata;
    addr = '0;
  endtask

  task automatic write_ratio(input int n, input int k);
    write_register(4'd1, {10'b0, 5'(n), 17'(k)});
  endtask

  function automatic int split_n(input real target_mhz);
    return int'($floor(target_mhz / REF_MHZ));
  endfunction

  function automatic int split_k(input real target_mhz);
    return int'($floor((target_mhz / REF_MHZ - $floor(target_mhz / REF_MHZ)) * ONE_K + 0.5));
  endfunction

  // WAITS
  // Polled in time, so that a stopped clock cannot hang the bench.
  task automatic wait_for_lock_or_fault(input real limit, output real waited);
    waited = 0;
    while (!(lock || fault) && waited < limit) begin
      #100;
      waited += 100;
    end
  endtask

  task automatic settle_vtune(input real span, output real mean);
    real total = 0;
    int samples = 0;
    for (real t = 0; t < span; t += 50) begin
      #50;
      total += plant.vc;
      samples++;
    end
    mean = total / samples;
  endtask

  function automatic int band_above(input real frequency_mhz);
    for (int index = 0; index < 31; index++)
      if (plant.f_mid[index] >= frequency_mhz) return index;
    return 30;
  endfunction

  // COLD START
  task automatic start(input string corner, input real shift, input int n, input int k);
    rst_n = 1'b0;
    plant.load_table({tables, "/band_tables_", corner, ".csv"});
    plant.shift = shift;
    plant.vc = 0;
    plant.ref_run = 1'b1;
    plant.mon_run = 1'b1;
    #200;
    rst_n = 1'b1;
    #100;
    write_ratio(n, k);
  endtask

  task automatic lands(input string name, input real target_mhz, input real limit);
    real waited, mean;
    wait_for_lock_or_fault(limit, waited);
    if (!lock) begin
      check(name, 1'b0, $sformatf("no lock after %.0f us (fault %0b code %0d, state %0d)",
                                  waited / 1000, fault, fault_code, dut.state));
      return;
    end
    settle_vtune(10000, mean);
    check(name, lock && mean >= plant.vdd / 3 && mean <= 2 * plant.vdd / 3,
          $sformatf("band %0d icode %0d, lock at %.0f us, vtune %.3f V = %.3f VDD, target %.2f MHz",
                    band, icode, waited / 1000, mean, mean / plant.vdd, target_mhz));
  endtask

  task automatic cold_start(input string corner, input int n, input real fraction);
    int low;
    real target;
    string name;
    name = $sformatf("cold_%s_n%0d_%.2f", corner, n, fraction);
    plant.load_table({tables, "/band_tables_", corner, ".csv"});
    low = -1;
    for (int index = 30; index >= 0; index--)
      if (plant.f_mid[index] >= n * REF_MHZ + 1) low = index;
    if (low < 0) begin
      check(name, 1'b0, "no band lies above N fref");
      return;
    end
    target = plant.f_mid[low] + fraction * (plant.f_mid[low + 1] - plant.f_mid[low]);
    if (split_n(target) != n) begin
      check(name, 1'b0, $sformatf("target %.2f MHz is beyond N + 1", target));
      return;
    end
    start(corner, 0, n, split_k(target));
    lands(name, target, LOCK_TIMEOUT);
  endtask

  // VTUNE PREDICTION FROM THE CALIBRATION REGISTERS
  function automatic real counts_of(input real target_mhz);
    return target_mhz / REF_MHZ * 64;
  endfunction

  task automatic prediction(input real target_mhz, output real fraction);
    logic [31:0] kept, calibration;
    real difference;
    read_register(4'd5, kept);
    read_register(4'd4, calibration);
    difference = real'($signed(calibration[23:12])) / 8;
    fraction = 0.5 + 0.2 * (counts_of(target_mhz) - real'(kept[11:0])) / difference;
  endtask

  task automatic target_at(input real fraction, output real target_mhz);
    logic [31:0] kept, calibration;
    real difference;
    read_register(4'd5, kept);
    read_register(4'd4, calibration);
    difference = real'($signed(calibration[23:12])) / 8;
    target_mhz = (real'(kept[11:0]) + (fraction - 0.5) * difference / 0.2) * REF_MHZ / 64;
  endtask

  // Watches lock and the sequencer while a write settles.
  task automatic hold_watch(input real span, output bit dropped, output bit recalibrated);
    dropped = 0;
    recalibrated = 0;
    for (real t = 0; t < span; t += 20) begin
      #20;
      if (!lock) dropped = 1;
      if (dut.state < 4'd5) recalibrated = 1;
    end
  endtask

  // WRITES IN LOCK
  task automatic steps_in_lock();
    real low_target, high_target, predicted_low, predicted_high, target, predicted, waited;
    bit dropped, recalibrated, flagged;
    string name;

    // 0.25 within one band, from 0.40 VDD upwards
    target_at(0.40, low_target);
    high_target = low_target + 0.25 * REF_MHZ;
    prediction(high_target, predicted_high);
    write_ratio(split_n(low_target), split_k(low_target));
    hold_watch(30000, dropped, recalibrated);
    prediction(low_target, predicted_low);
    write_ratio(split_n(high_target), split_k(high_target));
    hold_watch(40000, dropped, recalibrated);
    check("step_within_band", !dropped && !recalibrated && predicted_high > 0.25 && predicted_high < 0.75,
          $sformatf("predicted %.3f to %.3f VDD, lock dropped %0b, recalibrated %0b, vtune %.3f V",
                    predicted_low, predicted_high, dropped, recalibrated, plant.vc));

    // STEPS AT THREE POINTS OF A MONITOR WINDOW
    for (int index = 0; index < 3; index++) begin
      real share;
      int results;
      share = index == 0 ? 0.1 : index == 1 ? 0.5 : 0.9;
      name = $sformatf("window_step_%.1f", share);
      @(posedge dut.result);
      #(share * 2048 * 8);
      target = index % 2 == 0 ? low_target : high_target;
      write_ratio(split_n(target), split_k(target));
      dropped = 0;
      recalibrated = 0;
      flagged = 0;
      results = 0;
      while (results < 3) begin
        @(posedge ref_clk);
        if (!lock) dropped = 1;
        if (dut.state < 4'd5) recalibrated = 1;
        if (dut.result) begin
          results++;
          #1;
          if (results >= 2 && mon_flag) flagged = 1;
        end
      end
      check(name, !dropped && !recalibrated && !flagged,
            $sformatf("to %.2f MHz: lock dropped %0b, recalibrated %0b, flag after settling %0b",
                      target, dropped, recalibrated, flagged));
    end

    // A WRITE THAT LEAVES THE WINDOW
    target_at(0.85, target);
    prediction(target, predicted);
    write_ratio(split_n(target), split_k(target));
    hold_watch(2000, dropped, recalibrated);
    check("step_leaves_window", recalibrated && predicted > 0.75,
          $sformatf("predicted %.3f VDD, recalibrated %0b", predicted, recalibrated));
    lands("step_leaves_window_relock", target, LOCK_TIMEOUT);
  endtask

  // REFUSED RATIOS
  task automatic refused(input int n);
    logic [31:0] held_ratio, read_ratio;
    bit dropped, recalibrated;
    read_register(4'd1, held_ratio);
    write_ratio(n, 1234);
    hold_watch(1000, dropped, recalibrated);
    read_register(4'd1, read_ratio);
    check($sformatf("refuse_n%0d", n), held_ratio == read_ratio && fault && fault_code == 4'd1 && !dropped,
          $sformatf("ratio %h kept as %h, fault %0b code %0d, lock dropped %0b",
                    held_ratio, read_ratio, fault, fault_code, dropped));
    write_register(4'd1, held_ratio);
    hold_watch(1000, dropped, recalibrated);
  endtask

  // STOPPED CLOCKS
  task automatic stopped(input string name, input bit reference, input int code);
    real waited;
    if (reference) plant.ref_run = 1'b0;
    else plant.mon_run = 1'b0;
    #1000;
    check(name, !lock && fault && fault_code == 4'(code) && !cp_en,
          $sformatf("after 1 us: lock %0b fault %0b code %0d cp_en %0b", lock, fault, fault_code, cp_en));
    plant.ref_run = 1'b1;
    plant.mon_run = 1'b1;
    waited = 0;
    while (!lock && waited < 400000) begin
      #100;
      waited += 100;
    end
    check({name, "_relock"}, lock && !fault,
          $sformatf("lock %0b fault %0b %.0f us after the clock returned", lock, fault, waited / 1000));
  endtask

  // DETECTOR PULSES INTO LOCK_DETECT
  // A separate instance, with the detector's pulses made from a chosen
  // divider offset and the 0.3 ns reset overlap.
  logic u_ref = 0, u_ref_late = 0, u_div = 0, u_div_late = 0, u_up = 0, u_dn = 0;
  logic u_enable = 0, u_result = 0, u_lock, u_lost;
  real u_offset = 0;

  lock_detect pulse_detector (
      .ref_clk(u_ref), .rst_ref_n(rst_n), .ref_late(u_ref_late), .div_late(u_div_late),
      .up(u_up), .dn(u_dn), .enable(u_enable), .ratio_written(1'b0), .result(u_result),
      .flag(1'b0), .lock(u_lock), .lost(u_lost)
  );

  always @(posedge u_ref) u_ref_late <= #1.2 1'b1;
  always @(negedge u_ref) u_ref_late <= #1.2 1'b0;
  always @(posedge u_div) u_div_late <= #1.2 1'b1;
  always @(negedge u_div) u_div_late <= #1.2 1'b0;

  task automatic pulse_cycles(input real offset, input int cycles, output bit locked_any, output bit dropped);
    locked_any = 0;
    dropped = 0;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      if (offset >= 0) begin
        u_ref = 1; u_up = 1;
        #(offset);
        u_div = 1; u_dn = 1;
        #0.3;
        u_up = 0; u_dn = 0;
        #(3.7 - offset);
        u_ref = 0;
        #(offset);
        u_div = 0;
        #(4 - offset);
      end else begin
        u_div = 1; u_dn = 1;
        #(-offset);
        u_ref = 1; u_up = 1;
        #0.3;
        u_up = 0; u_dn = 0;
        #(3.7 + offset);
        u_div = 0;
        #(-offset);
        u_ref = 0;
        #(4 + offset);
      end
      u_result = cycle % 600 == 300;
      if (u_lock) locked_any = 1;
      if (u_lost) dropped = 1;
    end
    u_result = 0;
  endtask

  task automatic detector_cases();
    bit locked_any, dropped;
    u_enable = 1;
    pulse_cycles(0.3, 1500, locked_any, dropped);
    check("r3_short_lag", u_lock && !dropped, $sformatf("0.3 ns lag: lock %0b, dropped %0b", u_lock, dropped));
    pulse_cycles(3.0, 8, locked_any, dropped);
    check("r3_long_lag", !u_lock && dropped, $sformatf("3 ns lag, up long: lock %0b, dropped %0b", u_lock, dropped));
    pulse_cycles(-0.3, 1500, locked_any, dropped);
    check("r3_short_lead", u_lock, $sformatf("0.3 ns lead: lock %0b", u_lock));
    pulse_cycles(-3.0, 8, locked_any, dropped);
    check("r3_long_lead", !u_lock && dropped, $sformatf("3 ns lead, dn long: lock %0b, dropped %0b", u_lock, dropped));
    u_enable = 0;
  endtask

  // CASES
  initial begin
    real target;
    bit dropped, recalibrated, outside;
    int chosen;
    if (!$value$plusargs("tables=%s", tables)) tables = "tests/cases";

    #1;
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
    detector_cases();

    // Cold starts at every corner's band table.
    for (int corner_index = 0; corner_index < ($test$plusargs("tt_only") ? 1 : 3); corner_index++) begin
      string corner;
      corner = corner_index == 0 ? "tt" : corner_index == 1 ? "ss" : "ff";
      for (int n = 28; n <= 30; n++) begin
        cold_start(corner, n, 0.1);
        cold_start(corner, n, 0.5);
        cold_start(corner, n, 0.7);
        cold_start(corner, n, 0.95);
      end
    end

    // A target outside every band: the tt bands moved 800 MHz down.
    start("tt", -800, 29, 0);
    wait_for_lock_or_fault(LOCK_TIMEOUT, target);
    #1000;
    check("outside_every_band", fault && fault_code == 4'd2 && !cp_en && force_en && sel == 2'd1 && band == 5'd31,
          $sformatf("fault %0b code %0d cp_en %0b force %0b sel %0d band %0d", fault, fault_code, cp_en, force_en,
                    sel, band));

    // Writes during the band search and during the trim.
    start("tt", 0, 29, 0);
    #50000;
    outside = dut.state != 4'd2;
    chosen = band_above(3700);
    target = plant.f_mid[chosen] + 0.3 * (plant.f_mid[chosen + 1] - plant.f_mid[chosen]);
    write_ratio(split_n(target), split_k(target));
    if (outside) check("write_during_search", 1'b0, "the sequencer was not searching at 50 us");
    else lands("write_during_search", target, LOCK_TIMEOUT);
    check("write_during_search_band", band == 5'(chosen),
          $sformatf("band %0d for a target 0.3 of a step above band %0d", band, chosen));

    start("tt", 0, 29, 0);
    #200000;
    outside = dut.state != 4'd3;
    chosen = band_above(3620);
    target = plant.f_mid[chosen] + 0.6 * (plant.f_mid[chosen + 1] - plant.f_mid[chosen]);
    write_ratio(split_n(target), split_k(target));
    if (outside) check("write_during_trim", 1'b0, "the sequencer was not trimming at 200 us");
    else lands("write_during_trim", target, LOCK_TIMEOUT);
    check("write_during_trim_band", band == 5'(chosen + 1),
          $sformatf("band %0d for a target 0.6 of a step above band %0d", band, chosen));

    // Writes, refusals and stopped clocks in lock.
    if (lock) begin
      refused(27);
      refused(31);
      steps_in_lock();
      stopped("reference_stopped", 1'b1, 5);
      stopped("monitor_stopped", 1'b0, 6);
    end else begin
      check("writes_in_lock", 1'b0, "no lock to start from");
    end

    check("divider_ratios", plant.bad_ratios == 0,
          $sformatf("%0d divider periods outside 24 to 35", plant.bad_ratios));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
