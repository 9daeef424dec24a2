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
  // A case makes one or more checks and passes only when it made at least one
  // and every one held.
  `include "case_report.svh"

  task automatic check(input string name, input bit ok, input string detail);
    begin_case(name);
    verify(ok, "failed");
    end_case(detail);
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
    plant.tuning_scale = 1;
    plant.pump_scale = 1;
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
    begin_case("step_within_band");
    target_at(0.40, low_target);
    high_target = low_target + 0.25 * REF_MHZ;
    prediction(high_target, predicted_high);
    prediction(low_target, predicted_low);
    write_ratio(split_n(low_target), split_k(low_target));
    hold_watch(30000, dropped, recalibrated);
    verify(!dropped && !recalibrated && predicted_low > 0.25 && predicted_low < 0.75,
           $sformatf("step to %.3f VDD: lock dropped %0b, recalibrated %0b", predicted_low, dropped, recalibrated));
    write_ratio(split_n(high_target), split_k(high_target));
    hold_watch(40000, dropped, recalibrated);
    verify(!dropped && !recalibrated && predicted_high > 0.25 && predicted_high < 0.75,
           $sformatf("step to %.3f VDD: lock dropped %0b, recalibrated %0b", predicted_high, dropped, recalibrated));
    end_case($sformatf("predicted %.3f to %.3f VDD, vtune %.3f V", predicted_low, predicted_high, plant.vc));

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
    logic [31:0] held_ratio, read_ratio, status;
    bit dropped, recalibrated;
    read_register(4'd1, held_ratio);
    write_ratio(n, 1234);
    hold_watch(1000, dropped, recalibrated);
    read_register(4'd1, read_ratio);
    check($sformatf("refuse_n%0d", n), held_ratio == read_ratio && fault && fault_code == 4'd1 && !dropped,
          $sformatf("ratio %h kept as %h, fault %0b code %0d, lock dropped %0b",
                    held_ratio, read_ratio, fault, fault_code, dropped));
    begin_case($sformatf("refuse_clear_n%0d", n));
    write_register(4'd1, held_ratio);
    hold_watch(1000, dropped, recalibrated);
    read_register(4'd0, status);
    verify(!fault && fault_code == 4'd0, $sformatf("fault %0b code %0d after an accepted write", fault, fault_code));
    verify(!status[7], "refused bit still set");
    verify(lock && !dropped && !recalibrated, $sformatf("lock %0b, dropped %0b, recalibrated %0b", lock, dropped,
                                                         recalibrated));
    end_case($sformatf("the held ratio written back: fault %0b code %0d refused bit %0b", fault, fault_code,
                       status[7]));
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

  // WATCH OVER A CASE
  // Counts, on every reference edge, what a case must never see and what it
  // expects to see once.
  localparam logic [3:0] PRESET = 4'd1, SEARCH = 4'd2, TRIM = 4'd3, CHECK = 4'd4, LOCKING = 4'd5,
                         HOLD = 4'd8, FAULT = 4'd9;
  localparam logic [2:0] TRIM_SEARCH = 3'd5;  // icp_trim's code search

  bit watching = 0;
  int pumped_states, pumped_band_changes, check_restarts, faults_seen, calibrating_seen, restart_faults, locks_seen;
  logic [3:0] last_state, hold_exit;
  logic [4:0] last_band;

  task automatic watch_start();
    pumped_states = 0;
    pumped_band_changes = 0;
    check_restarts = 0;
    faults_seen = 0;
    calibrating_seen = 0;
    restart_faults = 0;
    locks_seen = 0;
    last_state = dut.state;
    last_band = band;
    hold_exit = 4'hf;
    watching = 1;
  endtask

  always @(posedge ref_clk)
    if (watching) begin
      if (cp_en && dut.state inside {PRESET, SEARCH, TRIM, CHECK, HOLD}) pumped_states++;
      if (cp_en && band != last_band) pumped_band_changes++;
      if (last_state == CHECK && dut.state == PRESET) check_restarts++;
      if (last_state == HOLD && dut.state != HOLD) hold_exit = dut.state;
      if (dut.state inside {PRESET, SEARCH, TRIM, CHECK}) calibrating_seen++;
      if (fault) faults_seen++;
      if (fault && fault_code == 4'd7) restart_faults++;
      if (lock) locks_seen++;
      last_state = dut.state;
      last_band = band;
    end

  // Waits for a sequencer state, polled in time.
  task automatic wait_state(input logic [3:0] wanted, input real limit, output bit reached);
    real waited = 0;
    while (dut.state != wanted && waited < limit) begin
      #100;
      waited += 100;
    end
    reached = dut.state == wanted;
  endtask

  // Stops one clock for span ns and checks the code shown meanwhile.
  task automatic dropout(input bit reference, input real span);
    if (reference) plant.ref_run = 1'b0;
    else plant.mon_run = 1'b0;
    #(span);
    verify(fault && fault_code == (reference ? 4'd5 : 4'd6) && !cp_en && !lock,
           $sformatf("during the dropout fault %0b code %0d cp_en %0b lock %0b", fault, fault_code, cp_en, lock));
    plant.ref_run = 1'b1;
    plant.mon_run = 1'b1;
  endtask

  // Lock within the time limit and vtune between low and high fractions of VDD.
  // A clock's code stays until lock, so only the FAULT state ends the wait.
  task automatic verify_lands(input real limit, input real low, input real high, output string detail);
    real waited = 0, mean;
    while (!lock && dut.state != FAULT && waited < limit) begin
      #100;
      waited += 100;
    end
    verify(lock && !fault, $sformatf("no lock after %.0f us (fault %0b code %0d state %0d)",
                                     waited / 1000, fault, fault_code, dut.state));
    if (!lock) begin
      detail = "no lock";
      return;
    end
    settle_vtune(10000, mean);
    verify(lock && mean >= low * plant.vdd && mean <= high * plant.vdd,
           $sformatf("vtune %.3f VDD outside %.2f to %.2f", mean / plant.vdd, low, high));
    detail = $sformatf("band %0d icode %0d, lock %.0f us after, vtune %.3f VDD", band, icode, waited / 1000,
                       mean / plant.vdd);
  endtask

  task automatic lock_on_band(input string corner, input int chosen, output bit locked);
    real waited;
    plant.load_table({tables, "/band_tables_", corner, ".csv"});
    start(corner, 0, split_n(plant.f_mid[chosen]), split_k(plant.f_mid[chosen]));
    wait_for_lock_or_fault(LOCK_TIMEOUT, waited);
    locked = lock && band == 5'(chosen);
    verify(locked, $sformatf("first lock %0b on band %0d after %.0f us", lock, band, waited / 1000));
  endtask

  task automatic lock_on_band_16(output bit locked);
    lock_on_band("tt", 16, locked);
  endtask

  // DROPOUTS DURING A CALIBRATION
  // Locked on band 16, a write predicting 0.85 VDD recalibrates, or a cold
  // start calibrates for band 16, and one clock stops for 1 us in the search
  // or in the trim.
  task automatic dropout_in_calibration(input bit reference, input logic [3:0] during, input real after,
                                        input bit from_lock);
    bit locked, reached;
    real target;
    string detail, clock, step;
    clock = reference ? "ref" : "mon";
    step = during == SEARCH ? "search" : "trim";
    begin_case(from_lock ? $sformatf("dropout_%s_%s", clock, step) : $sformatf("dropout_%s_cold_%s", clock, step));
    plant.load_table({tables, "/band_tables_tt.csv"});
    if (from_lock) begin
      lock_on_band_16(locked);
      if (!locked) begin
        end_case("no lock to start from");
        return;
      end
      target_at(0.85, target);
      write_ratio(split_n(target), split_k(target));
    end else begin
      start("tt", 0, split_n(plant.f_mid[16]), split_k(plant.f_mid[16]));
    end
    wait_state(during, 600000, reached);
    #(after);
    verify(reached && dut.state == during, $sformatf("state %0d when the clock stopped", dut.state));
    watch_start();
    dropout(reference, 1000);
    #10000;
    verify(hold_exit == PRESET, $sformatf("hold left to state %0d", hold_exit));
    verify_lands(LOCK_TIMEOUT, 1.0 / 3, 2.0 / 3, detail);
    verify(pumped_states == 0, $sformatf("pump on in %0d calibration cycles", pumped_states));
    verify(pumped_band_changes == 0, $sformatf("%0d band changes with the pump on", pumped_band_changes));
    watching = 0;
    end_case($sformatf("%s, hold left to %0d, pumped cycles %0d, pumped band changes %0d", detail, hold_exit,
                       pumped_states, pumped_band_changes));
  endtask

  // FAULTS OF THE CIRCUIT
  // Code 2 from bands moved 800 MHz down, code 3 from a varactor at a third
  // of its tuning, code 4 from a pump that delivers nothing, all at tt.
  task automatic fault_by(input int code, input real scale, output real waited);
    real target;
    plant.load_table({tables, "/band_tables_tt.csv"});
    target = plant.f_mid[16] + 0.3 * (plant.f_mid[17] - plant.f_mid[16]);
    if (code == 2) begin
      start("tt", -800, 29, 0);
    end else begin
      start("tt", 0, split_n(target), split_k(target));
      if (code == 3) plant.tuning_scale = scale;
      else plant.pump_scale = 0;
    end
    waited = 0;
    while (!fault && waited < 2 * LOCK_TIMEOUT) begin
      #100;
      waited += 100;
    end
    #1000;
  endtask

  // A dropout in FAULT returns to FAULT with its own code.
  task automatic dropout_in_fault(input bit reference, input int code);
    real waited;
    string clock;
    clock = reference ? "ref" : "mon";
    begin_case(code == 2 ? $sformatf("dropout_%s_fault", clock) : $sformatf("dropout_%s_fault_code%0d", clock, code));
    fault_by(code, 1.0 / 3, waited);
    verify(dut.state == FAULT && fault_code == 4'(code), $sformatf("state %0d code %0d before the dropout", dut.state,
                                                                   fault_code));
    watch_start();
    dropout(reference, 1000);
    #50000;
    verify(dut.state == FAULT && hold_exit == FAULT, $sformatf("state %0d, hold left to %0d", dut.state, hold_exit));
    verify(fault && fault_code == 4'(code), $sformatf("fault %0b code %0d after the dropout", fault, fault_code));
    verify(!cp_en && force_en && !lock, $sformatf("cp_en %0b force %0b lock %0b", cp_en, force_en, lock));
    #200000;
    verify(dut.state == FAULT && fault_code == 4'(code) && pumped_states == 0,
           $sformatf("200 us later state %0d code %0d, pumped cycles %0d", dut.state, fault_code, pumped_states));
    watching = 0;
    end_case($sformatf("fault %.0f us after the start, code %0d kept, state %0d, cp_en %0b", waited / 1000,
                       fault_code, dut.state, cp_en));
  endtask

  // WRITE DURING HOLD
  task automatic write_during_hold();
    bit locked;
    real target, predicted;
    string detail;
    begin_case("write_during_hold");
    plant.load_table({tables, "/band_tables_tt.csv"});
    lock_on_band_16(locked);
    if (!locked) begin
      end_case("no lock to start from");
      return;
    end
    plant.mon_run = 1'b0;
    #1000;
    verify(dut.state == HOLD, $sformatf("state %0d with mon stopped", dut.state));
    target_at(0.80, target);
    prediction(target, predicted);
    write_ratio(split_n(target), split_k(target));
    #1000;
    watch_start();
    plant.mon_run = 1'b1;
    verify_lands(LOCK_TIMEOUT, 0.25, 0.75, detail);
    verify(calibrating_seen > 0, "no recalibration after the hold");
    verify(pumped_states == 0, $sformatf("pump on in %0d calibration cycles", pumped_states));
    watching = 0;
    end_case($sformatf("predicted %.3f VDD, %s, recalibrated %0b", predicted, detail, calibrating_seen > 0));
  endtask

  // WRITES IN THE LAST TRIM CYCLES
  // cycles counts back from the edge on which the trim ends; the new ratio
  // lands in a band of N 30.
  task automatic write_late_in_trim(input int cycles);
    real target, waited;
    int chosen;
    string detail;
    begin_case($sformatf("write_late_in_trim_%0d", cycles));
    plant.load_table({tables, "/band_tables_tt.csv"});
    chosen = band_above(3790);
    target = plant.f_mid[chosen] + 0.4 * (plant.f_mid[chosen + 1] - plant.f_mid[chosen]);
    start("tt", 0, split_n(plant.f_mid[16]), split_k(plant.f_mid[16]));
    watch_start();
    waited = 0;
    while (!(dut.state == TRIM && dut.trim.state == TRIM_SEARCH && dut.trim.code == 5'(31 - cycles))
           && waited < LOCK_TIMEOUT) begin
      @(negedge ref_clk);
      waited += 8;
    end
    verify(dut.state == TRIM, "the trim's code search was not reached");
    write_ratio(split_n(target), split_k(target));
    verify_lands(LOCK_TIMEOUT, 1.0 / 3, 2.0 / 3, detail);
    verify(faults_seen == 0, $sformatf("fault seen for %0d cycles", faults_seen));
    verify(check_restarts == 1, $sformatf("check restarted %0d times", check_restarts));
    verify(band == 5'(chosen), $sformatf("band %0d, nearest %0d", band, chosen));
    watching = 0;
    end_case($sformatf("%s, check restarts %0d, fault cycles %0d", detail, check_restarts, faults_seen));
  endtask

  // REPEATED WRITES DURING CALIBRATION
  task automatic same_ratio_rewritten();
    real begin_time, next_write, first_lock, mean;
    int n, k, writes;
    bit dropped, recalibrated;
    begin_case("same_ratio_every_200us");
    plant.load_table({tables, "/band_tables_tt.csv"});
    n = split_n(plant.f_mid[16]);
    k = split_k(plant.f_mid[16]);
    start("tt", 0, n, k);
    watch_start();
    begin_time = $realtime;
    next_write = begin_time + 200000;
    first_lock = -1;
    writes = 0;
    dropped = 0;
    recalibrated = 0;
    while ($realtime - begin_time < 1.8e6) begin
      if ($realtime >= next_write) begin
        write_ratio(n, k);
        writes++;
        next_write += 200000;
      end
      #100;
      if (lock && first_lock < 0) first_lock = $realtime - begin_time;
      if (first_lock >= 0 && !lock) dropped = 1;
      if (first_lock >= 0 && dut.state < LOCKING) recalibrated = 1;
    end
    settle_vtune(10000, mean);
    verify(first_lock >= 0 && first_lock < LOCK_TIMEOUT, $sformatf("first lock at %.0f us", first_lock / 1000));
    verify(faults_seen == 0, $sformatf("fault seen for %0d cycles", faults_seen));
    verify(!dropped && !recalibrated, $sformatf("after lock: dropped %0b, recalibrated %0b", dropped, recalibrated));
    verify(mean >= plant.vdd / 3 && mean <= 2 * plant.vdd / 3, $sformatf("vtune %.3f VDD", mean / plant.vdd));
    watching = 0;
    end_case($sformatf("%0d rewrites, lock at %.0f us, band %0d, vtune %.3f VDD", writes, first_lock / 1000, band,
                       mean / plant.vdd));
  endtask

  // New ratios 150 us apart, each more than a band from the last two, so
  // every check finds the target moved.
  task automatic new_ratio_every_150us();
    real begin_time, next_write, faulted_at, target;
    int writes;
    string detail;
    begin_case("new_ratio_every_150us");
    plant.load_table({tables, "/band_tables_tt.csv"});
    start("tt", 0, split_n(plant.f_mid[16]), split_k(plant.f_mid[16]));
    watch_start();
    begin_time = $realtime;
    next_write = begin_time + 150000;
    faulted_at = -1;
    writes = 0;
    while (faulted_at < 0 && $realtime - begin_time < 4e6) begin
      if ($realtime >= next_write) begin
        target = 3530 + (writes * 131) % 330;
        write_ratio(split_n(target), split_k(target));
        writes++;
        next_write += 150000;
      end
      #100;
      if (fault && fault_code == 4'd7) faulted_at = $realtime - begin_time;
    end
    verify(faulted_at >= 0, "no restart fault within 4 ms");
    verify(check_restarts == 4, $sformatf("%0d restarts before the fault", check_restarts));
    #100000;
    verify(dut.state == FAULT && fault_code == 4'd7 && !cp_en && force_en && !lock,
           $sformatf("100 us later state %0d code %0d cp_en %0b force %0b", dut.state, fault_code, cp_en, force_en));
    target = plant.f_mid[16];
    write_ratio(split_n(target), split_k(target));
    #1000;
    verify_lands(LOCK_TIMEOUT, 1.0 / 3, 2.0 / 3, detail);
    watching = 0;
    end_case($sformatf("%0d writes, fault 7 at %.0f us after %0d restarts; one more write: %s", writes,
                       faulted_at / 1000, check_restarts, detail));
  endtask

  // REFUSAL THROUGH A DROPOUT
  task automatic refused_through_dropout(input bit reference);
    bit locked;
    real waited;
    logic [31:0] held_ratio, status;
    bit kept;
    string clock;
    clock = reference ? "ref" : "mon";
    begin_case($sformatf("refused_through_%s_dropout", clock));
    plant.load_table({tables, "/band_tables_tt.csv"});
    lock_on_band_16(locked);
    if (!locked) begin
      end_case("no lock to start from");
      return;
    end
    read_register(4'd1, held_ratio);
    write_ratio(31, 1234);
    #1000;
    read_register(4'd0, status);
    verify(status[7] && fault_code == 4'd1, $sformatf("refused bit %0b code %0d", status[7], fault_code));
    dropout(reference, 1000);
    waited = 0;
    while (!lock && waited < 400000) begin
      #100;
      waited += 100;
    end
    read_register(4'd0, status);
    verify(lock, $sformatf("no relock %.0f us after the dropout", waited / 1000));
    kept = status[7];
    verify(status[7] && fault && fault_code == 4'd1,
           $sformatf("after relock refused bit %0b fault %0b code %0d", status[7], fault, fault_code));
    write_register(4'd1, held_ratio);
    #1000;
    read_register(4'd0, status);
    verify(!status[7] && !fault && lock, $sformatf("after an accepted write refused bit %0b fault %0b lock %0b",
                                                   status[7], fault, lock));
    end_case($sformatf("relock %.0f us after the dropout, refused bit %0b after relock and %0b after a write",
                       waited / 1000, kept, status[7]));
  endtask

  // TRIM OUT OF RANGE
  // A varactor at a third of its tuning wants a code above 31, one that does
  // not tune leaves no difference between the taps.
  task automatic trim_range(input string name, input real scale, input bit top_code);
    real waited;
    string detail;
    logic [31:0] held_ratio;
    logic [4:0] code_at_fault;
    begin_case(name);
    fault_by(3, scale, waited);
    code_at_fault = icode;
    watch_start();
    verify(fault && fault_code == 4'd3 && dut.state == FAULT,
           $sformatf("fault %0b code %0d state %0d after %.0f us", fault, fault_code, dut.state, waited / 1000));
    verify(!cp_en && force_en && !lock && sel == 2'd1,
           $sformatf("cp_en %0b force %0b lock %0b sel %0d", cp_en, force_en, lock, sel));
    if (top_code) verify(icode == 5'd31, $sformatf("icode %0d, nearest 31", icode));
    #200000;
    verify(dut.state == FAULT && fault_code == 4'd3 && pumped_states == 0 && locks_seen == 0,
           $sformatf("200 us later state %0d code %0d, pumped cycles %0d, lock cycles %0d", dut.state, fault_code,
                     pumped_states, locks_seen));
    plant.tuning_scale = 1;
    read_register(4'd1, held_ratio);
    write_register(4'd1, held_ratio);
    #1000;
    verify_lands(LOCK_TIMEOUT, 1.0 / 3, 2.0 / 3, detail);
    watching = 0;
    end_case($sformatf("code 3 at %.0f us with icode %0d; the same ratio written again: %s", waited / 1000,
                       code_at_fault, detail));
  endtask

  // NO LOCK
  // The pump delivers nothing, so vtune stays at the preset and the loop
  // slips 0.3 of a band step off its target until the lock timer runs out.
  task automatic no_lock();
    real waited, closed_at, faulted_at;
    string detail;
    logic [31:0] held_ratio;
    begin_case("no_lock_code4");
    plant.load_table({tables, "/band_tables_tt.csv"});
    start("tt", 0, split_n(plant.f_mid[16] + 0.3 * (plant.f_mid[17] - plant.f_mid[16])),
          split_k(plant.f_mid[16] + 0.3 * (plant.f_mid[17] - plant.f_mid[16])));
    plant.pump_scale = 0;
    watch_start();
    waited = 0;
    while (!cp_en && waited < LOCK_TIMEOUT) begin
      #8;
      waited += 8;
    end
    closed_at = $realtime;
    verify(cp_en && dut.state == LOCKING, $sformatf("loop not closed after %.0f us", waited / 1000));
    while (!fault && $realtime - closed_at < 300000) #8;
    faulted_at = $realtime;
    verify(fault && fault_code == 4'd4 && dut.state == FAULT,
           $sformatf("fault %0b code %0d state %0d", fault, fault_code, dut.state));
    verify(faulted_at - closed_at > 199900 && faulted_at - closed_at < 200100,
           $sformatf("fault %.2f us after the loop closed", (faulted_at - closed_at) / 1000));
    #100;
    verify(!cp_en && force_en && !lock && locks_seen == 0,
           $sformatf("cp_en %0b force %0b lock %0b, lock cycles %0d", cp_en, force_en, lock, locks_seen));
    #100000;
    verify(dut.state == FAULT && fault_code == 4'd4, $sformatf("100 us later state %0d code %0d", dut.state,
                                                               fault_code));
    plant.pump_scale = 1;
    read_register(4'd1, held_ratio);
    write_register(4'd1, held_ratio);
    #1000;
    verify_lands(LOCK_TIMEOUT, 1.0 / 3, 2.0 / 3, detail);
    watching = 0;
    end_case($sformatf("code 4 %.1f us after the loop closed; the same ratio written again: %s",
                       (faulted_at - closed_at) / 1000, detail));
  endtask

  // DITHER OFF AND ON
  task automatic control_dither();
    bit locked, dithered, kept;
    int edges;
    logic [31:0] control;
    begin_case("control_dither");
    lock_on_band_16(locked);
    if (!locked) begin
      end_case("no lock to start from");
      return;
    end
    write_register(4'd2, 32'd0);
    read_register(4'd2, control);
    verify(control == 32'd0, $sformatf("CONTROL reads %h after writing 0", control));
    edges = 0;
    while (dut.modulator.dither_en && edges < 16) begin
      @(negedge div);
      edges++;
    end
    verify(!dut.modulator.dither_en, "dither still on at dsm3 16 divider periods after the write");
    dithered = 0;
    kept = 1;
    repeat (4096) begin
      @(negedge div);
      if (dut.modulator.dither != 4'sd0) dithered = 1;
      if (!lock) kept = 0;
    end
    verify(!dithered, "dither term seen with CONTROL at 0");
    verify(dut.n_div == dut.n && dut.k_div == dut.k, "ratio in the divider's domain moved");
    write_register(4'd2, 32'd1);
    read_register(4'd2, control);
    verify(control == 32'd1, $sformatf("CONTROL reads %h after writing 1", control));
    dithered = 0;
    repeat (64) begin
      @(negedge div);
      if (dut.modulator.dither != 4'sd0) dithered = 1;
      if (!lock) kept = 0;
    end
    verify(dut.modulator.dither_en && dithered, "no dither term 64 divider periods after writing 1");
    verify(kept, "lock dropped");
    end_case($sformatf("dither off at dsm3 %0d divider periods after the write, lock kept %0b", edges, kept));
  endtask

  // WRITES DURING CHECK
  // far lands the new target in a band of N 30, near moves it 0.2 of a band
  // step, within the search's own margin.
  task automatic write_in_check(input bit far);
    real target, waited;
    int chosen;
    bit reached;
    string detail;
    begin_case(far ? "write_in_check_far" : "write_in_check_near");
    plant.load_table({tables, "/band_tables_tt.csv"});
    chosen = far ? band_above(3790) : 16;
    target = far ? plant.f_mid[chosen] + 0.4 * (plant.f_mid[chosen + 1] - plant.f_mid[chosen])
                 : plant.f_mid[16] + 0.2 * (plant.f_mid[17] - plant.f_mid[16]);
    start("tt", 0, split_n(plant.f_mid[16]), split_k(plant.f_mid[16]));
    watch_start();
    waited = 0;
    while (dut.state != CHECK && waited < LOCK_TIMEOUT) begin
      @(negedge ref_clk);
      waited += 8;
    end
    reached = dut.state == CHECK;
    verify(reached, "CHECK was not reached");
    write_ratio(split_n(target), split_k(target));
    verify(dut.state == CHECK, $sformatf("state %0d once the write landed", dut.state));
    verify_lands(LOCK_TIMEOUT, 1.0 / 3, 2.0 / 3, detail);
    verify(faults_seen == 0, $sformatf("fault seen for %0d cycles", faults_seen));
    verify(check_restarts == (far ? 1 : 0), $sformatf("check restarted %0d times", check_restarts));
    verify(band == 5'(chosen), $sformatf("band %0d, nearest %0d", band, chosen));
    watching = 0;
    end_case($sformatf("%s, check restarts %0d", detail, check_restarts));
  endtask

  // WRITES DURING HOLD
  // mon stops in the band search of a cold start, or in a FAULT of code 2, and
  // a ratio in a band of N 30 is written before it runs again.
  task automatic write_in_hold(input bit in_fault);
    real target, waited;
    int chosen;
    bit reached;
    string detail;
    begin_case(in_fault ? "write_in_hold_from_fault" : "write_in_hold_from_search");
    plant.load_table({tables, "/band_tables_tt.csv"});
    chosen = band_above(3790);
    target = plant.f_mid[chosen] + 0.4 * (plant.f_mid[chosen + 1] - plant.f_mid[chosen]);
    if (in_fault) begin
      fault_by(2, 1, waited);
      reached = dut.state == FAULT && fault_code == 4'd2;
    end else begin
      start("tt", 0, split_n(plant.f_mid[16]), split_k(plant.f_mid[16]));
      wait_state(SEARCH, 400000, reached);
      #40000;
      reached = reached && dut.state == SEARCH;
    end
    verify(reached, $sformatf("state %0d code %0d when mon stopped", dut.state, fault_code));
    watch_start();
    plant.mon_run = 1'b0;
    #1000;
    verify(dut.state == HOLD && fault_code == 4'd6, $sformatf("state %0d code %0d with mon stopped", dut.state,
                                                              fault_code));
    plant.shift = 0;
    write_ratio(split_n(target), split_k(target));
    #1000;
    plant.mon_run = 1'b1;
    #10000;
    verify(hold_exit == (in_fault ? FAULT : PRESET), $sformatf("hold left to state %0d", hold_exit));
    verify_lands(LOCK_TIMEOUT, 1.0 / 3, 2.0 / 3, detail);
    verify(band == 5'(chosen), $sformatf("band %0d, nearest %0d", band, chosen));
    verify(pumped_states == 0, $sformatf("pump on in %0d calibration cycles", pumped_states));
    watching = 0;
    end_case($sformatf("hold left to %0d, %s", hold_exit, detail));
  endtask

  // WRITES AT THE PREDICTION'S BOUND
  // Locked on band 16, a write predicted 0.215 VDD from mid is kept in lock
  // and must settle within 1/4 to 3/4 of VDD on the real curve; one predicted
  // at 0.225 VDD recalibrates.
  task automatic write_at_bound(input string corner, input real sign);
    bit locked, dropped, recalibrated;
    real middle, target, predicted, mean;
    string side, detail;
    side = sign > 0 ? "high" : "low";
    begin_case($sformatf("bound_%s_%s", corner, side));
    lock_on_band(corner, 16, locked);
    if (!locked) begin
      end_case("no lock to start from");
      return;
    end
    target_at(0.5, middle);
    target_at(0.5 + sign * 0.215, target);
    prediction(target, predicted);
    write_ratio(split_n(target), split_k(target));
    hold_watch(40000, dropped, recalibrated);
    settle_vtune(10000, mean);
    verify(!recalibrated, "recalibrated");
    verify(!dropped && lock, $sformatf("lock dropped %0b, lock %0b", dropped, lock));
    verify(mean >= 0.25 * plant.vdd && mean <= 0.75 * plant.vdd,
           $sformatf("vtune %.3f VDD outside 1/4 to 3/4", mean / plant.vdd));
    end_case({$sformatf("predicted %.3f VDD, vtune %.3f VDD, lock dropped %0b, recalibrated %0b", predicted,
                        mean / plant.vdd, dropped, recalibrated),
              $sformatf(", kept count %0d, trim difference %0d", dut.kept_count, dut.trim_difference)});

    begin_case($sformatf("beyond_bound_%s_%s", corner, side));
    write_ratio(split_n(middle), split_k(middle));
    hold_watch(40000, dropped, recalibrated);
    verify(lock && !recalibrated, $sformatf("back at mid: lock %0b, recalibrated %0b", lock, recalibrated));
    target_at(0.5 + sign * 0.225, target);
    prediction(target, predicted);
    write_ratio(split_n(target), split_k(target));
    hold_watch(2000, dropped, recalibrated);
    verify(recalibrated, "no recalibration");
    verify_lands(LOCK_TIMEOUT, 1.0 / 3, 2.0 / 3, detail);
    end_case($sformatf("predicted %.3f VDD, recalibrated %0b, %s", predicted, recalibrated, detail));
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

    // Clock dropouts, writes during hold and calibration, and refusals.
    dropout_in_calibration(1'b1, SEARCH, 40000, 1'b1);
    dropout_in_calibration(1'b0, SEARCH, 40000, 1'b1);
    dropout_in_calibration(1'b1, TRIM, 100000, 1'b1);
    dropout_in_calibration(1'b0, TRIM, 100000, 1'b1);
    dropout_in_fault(1'b1, 2);
    dropout_in_fault(1'b0, 2);
    write_during_hold();
    for (int cycles = 0; cycles < 8; cycles++) write_late_in_trim(cycles);
    same_ratio_rewritten();
    new_ratio_every_150us();
    refused_through_dropout(1'b1);
    refused_through_dropout(1'b0);

    // Fault codes 3 and 4, CONTROL, writes in CHECK and HOLD, more dropouts.
    trim_range("trim_range_low_gain", 1.0 / 3, 1'b1);
    trim_range("trim_range_no_gain", 0, 1'b0);
    no_lock();
    control_dither();
    write_in_check(1'b1);
    write_in_check(1'b0);
    write_in_hold(1'b0);
    write_in_hold(1'b1);
    dropout_in_calibration(1'b1, SEARCH, 40000, 1'b0);
    dropout_in_calibration(1'b0, SEARCH, 40000, 1'b0);
    dropout_in_calibration(1'b1, TRIM, 100000, 1'b0);
    dropout_in_calibration(1'b0, TRIM, 100000, 1'b0);
    for (int code = 3; code <= 4; code++) begin
      dropout_in_fault(1'b1, code);
      dropout_in_fault(1'b0, code);
    end

    // Writes at the prediction's bound at every corner.
    write_at_bound("tt", -1);
    write_at_bound("tt", 1);
    write_at_bound("ss", -1);
    write_at_bound("ss", 1);
    write_at_bound("ff", -1);
    write_at_bound("ff", 1);

    check("divider_ratios", plant.bad_ratios == 0,
          $sformatf("%0d divider periods outside 24 to 35", plant.bad_ratios));
    $display("cycles = %0d", longint'($realtime / 8));
    $display("failures = %0d", failures);
    $finish;
  end

  // CYCLE LIMIT
  // Counted in reference periods of simulated time, so that a stopped clock
  // cannot stretch it.
  initial begin
    int limit;
    if (!$value$plusargs("cycle_limit=%d", limit)) $fatal(1, "no +cycle_limit given");
    repeat (limit) #8;
    $display("cycle limit of %0d reference cycles reached", limit);
    $finish;
  end

endmodule
