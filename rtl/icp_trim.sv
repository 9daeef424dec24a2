// Pump current trim from the oscillator gain that the monitor measures at two preset taps.
`timescale 1ns / 1ps

module icp_trim (
    input  logic        ref_clk,
    input  logic        rst_ref_n,
    input  logic        start,
    input  logic        abort,
    input  logic [4:0]  n,
    input  logic [16:0] k,
    input  logic        result,
    input  logic [11:0] count,
    output logic        busy,
    output logic [1:0]  sel,
    output logic        restart,       // to the monitor, one cycle
    output logic        done,          // one cycle
    output logic        out_of_range,  // with done
    output logic [4:0]  icode,
    output logic signed [11:0] difference  // eight windows at 0.6 VDD less eight at 0.4 VDD
);

  localparam logic [1:0] TAP_LOW = 2'd0, TAP_MIDDLE = 2'd1, TAP_HIGH = 2'd2;
  localparam int PRESET_SETTLE = 2560;  // 20.5 us after a tap change
  localparam int WINDOWS = 8;

  // icode times the difference is aimed at 0.8477 (64 N + K / 2^11), which
  // gives code 16 at 100 MHz/V, VDD 1.2 V and N 29.
  localparam logic [7:0] GAIN_SCALE = 8'd217;

  typedef enum logic [2:0] {IDLE, WAIT_LOW, SUM_LOW, WAIT_HIGH, SUM_HIGH, SEARCH} state_t;
  state_t state;

  logic [11:0] wait_cycles;
  logic [3:0] windows;
  logic [15:0] sum_low, sum_high;
  logic [10:0] ratio_64;
  logic [18:0] scaled;
  logic [15:0] aim;
  logic signed [16:0] product, error, best_error;
  logic [16:0] error_size, best_size;
  logic [4:0] code, best_code;
  logic signed [16:0] raw_difference;
  logic signed [11:0] clipped_difference;

  assign raw_difference = $signed({1'b0, sum_high}) - $signed({1'b0, sum_low});
  assign clipped_difference = raw_difference > 17'sd2047 ? 12'sd2047
                            : raw_difference < -17'sd2048 ? -12'sd2048 : 12'(raw_difference);
  assign ratio_64 = {n, k[16:11]};
  assign scaled = ratio_64 * GAIN_SCALE;
  assign error = product - $signed({1'b0, aim});
  assign error_size = error[16] ? -error : error;
  assign best_size = best_error[16] ? -best_error : best_error;

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state <= IDLE;
      sel <= TAP_MIDDLE;
      wait_cycles <= '0;
      windows <= '0;
      sum_low <= '0;
      sum_high <= '0;
      aim <= '0;
      product <= '0;
      best_error <= '0;
      code <= '0;
      best_code <= '0;
      restart <= 1'b0;
      done <= 1'b0;
      out_of_range <= 1'b0;
      icode <= 5'd16;
      difference <= '0;
    end else begin
      restart <= 1'b0;
      done <= 1'b0;

      if (abort) begin
        state <= IDLE;
        sel <= TAP_MIDDLE;
      end else if (start) begin
        state <= WAIT_LOW;
        sel <= TAP_LOW;
        wait_cycles <= 12'(PRESET_SETTLE);
        out_of_range <= 1'b0;
      end else begin
        case (state)
          IDLE: ;

          // TWO TAPS, EIGHT WINDOWS EACH
          WAIT_LOW, WAIT_HIGH: begin
            wait_cycles <= wait_cycles - 12'd1;
            if (wait_cycles == '0) begin
              restart <= 1'b1;
              windows <= '0;
              if (state == WAIT_LOW) begin
                state <= SUM_LOW;
                sum_low <= '0;
              end else begin
                state <= SUM_HIGH;
                sum_high <= '0;
              end
            end
          end

          SUM_LOW: if (result) begin
            sum_low <= sum_low + 16'(count);
            windows <= windows + 4'd1;
            if (windows == 4'(WINDOWS - 1)) begin
              state <= WAIT_HIGH;
              sel <= TAP_HIGH;
              wait_cycles <= 12'(PRESET_SETTLE);
            end
          end

          SUM_HIGH: if (result) begin
            sum_high <= sum_high + 16'(count);
            windows <= windows + 4'd1;
            if (windows == 4'(WINDOWS - 1)) begin
              state <= SEARCH;
              sel <= TAP_MIDDLE;
              aim <= 16'(scaled >> 8);
              code <= 5'd1;
              product <= '0;
              best_error <= 17'sh0ffff;
            end
          end

          // CODE SEARCH
          // Steps through codes 1 to 31, adding the difference once a step,
          // and keeps the code whose product lies nearest the aim.
          SEARCH: begin
            if (code == 5'd1) begin
              product <= 17'(clipped_difference);
              difference <= clipped_difference;
              best_error <= 17'sh0ffff;
              code <= 5'd2;
              best_code <= 5'd1;
            end else begin
              if (error_size < best_size) begin
                best_error <= error;
                best_code <= code - 5'd1;
              end
              product <= product + 17'(difference);
              code <= code + 5'd1;
              if (code == 5'd0) begin
                // The 31st product was judged, so the search is over. A code
                // at either end that is not nearer than its missing neighbour
                // means the gain is out of the trim's reach.
                state <= IDLE;
                done <= 1'b1;
                icode <= error_size < best_size ? 5'd31 : best_code;
                out_of_range <= difference <= 0
                                || (error_size < best_size && error < -$signed({6'b0, difference[11:1]}))
                                || (!(error_size < best_size) && best_code == 5'd1
                                    && best_error > $signed({6'b0, difference[11:1]}));
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  assign busy = state != IDLE;

  logic unused;
  assign unused = ^k[10:0];

endmodule
