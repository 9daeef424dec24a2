// Start-up, calibration, lock and relock order, with the fault codes.
`timescale 1ns / 1ps

module sequencer (
    input  logic        ref_clk,
    input  logic        rst_ref_n,
    input  logic [4:0]  n,
    input  logic [16:0] k,
    input  logic        ratio_accepted,
    input  logic        ratio_written,
    input  logic        refused,
    input  logic        search_done,
    input  logic [4:0]  band,
    input  logic [11:0] kept_count,
    input  logic        trim_done,
    input  logic        trim_out_of_range,
    input  logic [4:0]  icode,
    input  logic signed [11:0] trim_difference,
    input  logic        lock_detected,
    input  logic        lock_lost,
    input  logic        ref_lost,
    input  logic        mon_lost,
    output logic        bias_en,
    output logic        cp_en,
    output logic        force_en,
    output logic        search_start,
    output logic        trim_start,
    output logic        calibration_abort,
    output logic        close_restart,  // monitor window restart as the loop closes
    output logic        detect_enable,
    output logic        lock,
    output logic        fault,
    output logic [3:0]  fault_code,
    output logic [3:0]  state
);

  // STATES AND FAULT CODES
  localparam logic [3:0] BIAS = 4'd0, PRESET = 4'd1, SEARCH = 4'd2, TRIM = 4'd3, CHECK = 4'd4,
                         LOCKING = 4'd5, LOCKED = 4'd6, RELOCK = 4'd7, HOLD = 4'd8, FAULT = 4'd9;
  localparam logic [3:0] NO_FAULT = 4'd0, RATIO_REFUSED = 4'd1, OUTSIDE_BANDS = 4'd2, TRIM_RANGE = 4'd3,
                         NO_LOCK = 4'd4, REFERENCE_LOST = 4'd5, MONITOR_LOST = 4'd6,
                         RESTART_LIMIT = 4'd7;

  localparam int BIAS_CYCLES = 256;       // 2 us for the bias cell
  localparam int PRESET_CYCLES = 2560;    // 20.5 us after a tap change
  localparam int LOCK_CYCLES = 25000;     // 200 us
  localparam int CHECK_CYCLES = 3;
  localparam logic [23:0] HALF_STEP = 24'(5 * 2048);  // the band search's own margin
  // A calibration runs for some 425 us, so four restarts by writes with no
  // lock in between mean the host keeps moving the ratio faster than the
  // loop can calibrate. A host correcting a write once or twice stays clear.
  localparam logic [2:0] RESTARTS_ALLOWED = 3'd4;

  // VTUNE PREDICTION
  // The kept band's count at 0.5 VDD and the trim's difference over 0.2 VDD
  // (eight windows) place the target at 0.5 + 0.2 (T - c) / (d / 8) of VDD.
  // Kvco falls by 10 to 28 % toward the window's ends, so this straight line
  // is trusted only to 0.22 VDD either side of mid, |T - c| <= 280 d in units
  // of 1/2048 count, which keeps lock within 1/4 to 3/4 of VDD.
  logic [21:0] target;
  logic signed [23:0] offset;
  logic [23:0] offset_size;
  logic [21:0] limit;
  logic outside, far;

  assign target = {n, 17'b0} + {5'b0, k};
  assign limit = trim_difference[11] ? '0 : ({11'b0, trim_difference[10:0]} << 8)
                                           + ({11'b0, trim_difference[10:0]} << 4)
                                           + ({11'b0, trim_difference[10:0]} << 3);

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      offset <= '0;
      offset_size <= '0;
      outside <= 1'b0;
      far <= 1'b0;
    end else begin
      offset <= $signed({1'b0, kept_count, 11'b0}) - $signed({2'b0, target});
      offset_size <= offset[23] ? -offset : offset;
      outside <= offset_size > {2'b0, limit};
      far <= offset_size > HALF_STEP;
    end
  end

  // PENDING WRITE
  // A changed ratio is held pending until a state acts on it, and is acted on
  // only once the prediction has caught up with the last write.
  logic [2:0] written;
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) written <= '0;
    else written <= {written[1:0], ratio_written};

  logic write_pending, settled, act;
  assign settled = !ratio_written && written == '0;
  assign act = write_pending && settled;

  // STATE MACHINE
  logic [14:0] timer;
  logic by_prediction, futile;
  logic [4:0] previous_band, previous_icode;
  logic [21:0] futile_target;
  logic [3:0] held_state, held_code;
  logic [2:0] restarts;
  logic lost_clock, recalibrate;

  assign lost_clock = ref_lost || mon_lost;
  assign recalibrate = outside && !(futile && futile_target == target);

  // RESTART
  // Opens the loop for a new calibration. A restart made for a write counts,
  // and one past the limit raises the restart fault instead. A remembered
  // restart keeps the band and code, so that a recalibration that returns the
  // same pair is not repeated for the same target.
  task automatic restart_calibration(input logic counted, input logic remember);
    timer <= '0;
    lock <= 1'b0;
    cp_en <= 1'b0;
    force_en <= 1'b1;
    detect_enable <= 1'b0;
    if (counted && restarts == RESTARTS_ALLOWED) begin
      state <= FAULT;
      fault_code <= RESTART_LIMIT;
    end else begin
      state <= PRESET;
      if (counted) restarts <= restarts + 3'd1;
      if (remember) begin
        by_prediction <= 1'b1;
        previous_band <= band;
        previous_icode <= icode;
      end
    end
  endtask

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state <= BIAS;
      timer <= '0;
      bias_en <= 1'b0;
      cp_en <= 1'b0;
      force_en <= 1'b1;
      detect_enable <= 1'b0;
      search_start <= 1'b0;
      trim_start <= 1'b0;
      calibration_abort <= 1'b0;
      close_restart <= 1'b0;
      lock <= 1'b0;
      fault_code <= NO_FAULT;
      write_pending <= 1'b0;
      by_prediction <= 1'b0;
      futile <= 1'b0;
      futile_target <= '0;
      previous_band <= '0;
      previous_icode <= '0;
      held_state <= BIAS;
      held_code <= NO_FAULT;
      restarts <= '0;
    end else begin
      bias_en <= 1'b1;
      search_start <= 1'b0;
      trim_start <= 1'b0;
      calibration_abort <= 1'b0;
      close_restart <= 1'b0;
      timer <= timer + 15'd1;

      if (refused && fault_code == NO_FAULT) fault_code <= RATIO_REFUSED;
      else if (!refused && fault_code == RATIO_REFUSED) fault_code <= NO_FAULT;

      if (lost_clock && state != HOLD && state != BIAS) begin
        // Pump off and preset off, so vtune holds until both clocks run.
        state <= HOLD;
        held_state <= state;
        held_code <= fault_code;
        fault_code <= ref_lost ? REFERENCE_LOST : MONITOR_LOST;
        cp_en <= 1'b0;
        force_en <= 1'b0;
        detect_enable <= 1'b0;
        lock <= 1'b0;
        calibration_abort <= 1'b1;
      end else begin
        case (state)
          BIAS: if (timer == 15'(BIAS_CYCLES)) begin
            state <= PRESET;
            timer <= '0;
          end

          // The search reads the target live, so it takes every write made before it starts.
          PRESET: if (timer == 15'(PRESET_CYCLES)) begin
            state <= SEARCH;
            search_start <= 1'b1;
            write_pending <= 1'b0;
          end

          // CALIBRATION
          // Writes stay pending until CHECK, which resolves them by prediction.
          SEARCH: if (search_done) begin
            state <= TRIM;
            trim_start <= 1'b1;
          end

          TRIM: if (trim_done) begin
            state <= CHECK;
            timer <= '0;
          end

          CHECK: if (timer >= 15'(CHECK_CYCLES) && settled) begin
            if (by_prediction && !write_pending && band == previous_band && icode == previous_icode) begin
              futile <= 1'b1;
              futile_target <= target;
            end
            by_prediction <= 1'b0;
            write_pending <= 1'b0;
            if (write_pending && (far || outside || trim_out_of_range)) begin
              // The target moved during calibration beyond half a band step of
              // the kept band, so the search would have chosen another band.
              restart_calibration(1'b1, 1'b0);
            end else if (trim_out_of_range || outside) begin
              state <= FAULT;
              fault_code <= trim_out_of_range ? TRIM_RANGE : OUTSIDE_BANDS;
            end else begin
              state <= LOCKING;
              timer <= '0;
              force_en <= 1'b0;
              cp_en <= 1'b1;
              detect_enable <= 1'b1;
              close_restart <= 1'b1;
            end
          end

          // FIRST LOCK
          LOCKING: begin
            if (act) begin
              write_pending <= 1'b0;
              if (recalibrate) restart_calibration(1'b1, 1'b1);
            end else if (lock_detected) begin
              state <= LOCKED;
              lock <= 1'b1;
              restarts <= '0;
              fault_code <= refused ? RATIO_REFUSED : NO_FAULT;
            end else if (timer == 15'(LOCK_CYCLES)) begin
              state <= FAULT;
              fault_code <= NO_LOCK;
              cp_en <= 1'b0;
              force_en <= 1'b1;
              detect_enable <= 1'b0;
            end
          end

          LOCKED, RELOCK: begin
            if (act) begin
              write_pending <= 1'b0;
              if (recalibrate) restart_calibration(1'b0, 1'b1);
            end else if (state == LOCKED && lock_lost) begin
              state <= RELOCK;
              timer <= '0;
              lock <= 1'b0;
            end else if (state == RELOCK && lock_detected) begin
              state <= LOCKED;
              lock <= 1'b1;
              restarts <= '0;
              fault_code <= refused ? RATIO_REFUSED : NO_FAULT;
            end else if (state == RELOCK && timer == 15'(LOCK_CYCLES)) begin
              // Only a failed relock recalibrates.
              restart_calibration(1'b0, 1'b0);
            end
          end

          // CLOCK LOSS
          // The loop closes again only where it was closed, a calibration starts
          // over, and a fault comes back with its own code.
          HOLD: if (!lost_clock) begin
            timer <= '0;
            case (held_state)
              LOCKING, LOCKED, RELOCK: begin
                state <= RELOCK;
                cp_en <= 1'b1;
                detect_enable <= 1'b1;
              end
              FAULT: begin
                state <= FAULT;
                fault_code <= held_code;
                force_en <= 1'b1;
              end
              default: begin
                state <= PRESET;
                force_en <= 1'b1;
              end
            endcase
          end

          FAULT: if (act) begin
            state <= PRESET;
            timer <= '0;
            write_pending <= 1'b0;
            fault_code <= NO_FAULT;
          end

          default: state <= BIAS;
        endcase
      end

      // A write also leaves a fault when it repeats the ratio, so a host can retry.
      if (ratio_written || (ratio_accepted && state == FAULT)) write_pending <= 1'b1;
    end
  end

  assign fault = fault_code != NO_FAULT;

endmodule
