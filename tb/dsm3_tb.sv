// Self-checking testbench of the modulator: mean, quantiser input range and pulse-swallow encoding.
`timescale 1ns / 1ps

module dsm3_tb;

  localparam int STEPS = 1 << 20;
  localparam int KMAX = (1 << 17) - 1;
  localparam longint HALF = longint'(1) << 18;  // half a ratio step in the loop's units

  logic div = 1'b1;
  logic rst_n = 1'b1;
  logic [4:0] n = 5'd29;
  logic [16:0] k = '0;
  logic dither_en = 1'b1;
  logic [3:0] p;
  logic [1:0] s;
  logic signed [2:0] y;

  int failures = 0;
  longint steps_run = 0;

  dsm3 dut (.*);

  // REPORTING
  `include "case_report.svh"

  task automatic restart(input int ratio, input int fraction, input bit dither);
    n = 5'(ratio);
    k = 17'(fraction);
    dither_en = dither;
    #1 rst_n = 1'b0;
    #1;
    verify(4 * int'(p) + int'(s) == ratio, $sformatf("reset encodes %0d", 4 * int'(p) + int'(s)));
    #1 rst_n = 1'b1;
  endtask

  // ONE LONG RUN
  // The quantiser never overloads: its input stays within half a ratio step
  // of the levels -2 to +3, so its error is bounded and the clamp never acts.
  // The sum of the outputs may differ from STEPS * K / 2^17 only by the
  // bounded state of the noise-shaping filter and the dither's share.
  task automatic long_run(input int ratio, input int fraction, input bit dither);
    longint total = 0;
    longint expected, error, input_now, input_min, input_max;
    int ratio_now, level, bad_encoding, bad_p, bad_ratio;
    string name;
    name = $sformatf("dsm3_n%0d_k%0d", ratio, fraction);
    begin_case(dither ? name : {name, "_no_dither"});
    restart(ratio, fraction, dither);
    input_min = longint'(1) << 40;
    input_max = -input_min;
    bad_encoding = 0;
    bad_p = 0;
    bad_ratio = 0;
    repeat (STEPS) begin
      #4;
      input_now = longint'(dut.v);
      if (input_now < input_min) input_min = input_now;
      if (input_now > input_max) input_max = input_now;
      div = 1'b0;
      #4 div = 1'b1;
      steps_run++;
      level = int'(y);
      total += longint'(level);
      ratio_now = ratio + level;
      if (4 * int'(p) + int'(s) != ratio_now) bad_encoding++;
      if (p < 6 || p > 8) bad_p++;
      if (ratio_now < 26 || ratio_now > 33) bad_ratio++;
    end
    verify(input_min >= -5 * HALF && input_max <= 7 * HALF,
           $sformatf("quantiser input %.2f to %.2f ratio steps, beyond -2.5 to 3.5", real'(input_min) / (2 * HALF),
                     real'(input_max) / (2 * HALF)));
    verify(bad_encoding == 0, $sformatf("%0d steps where P, S do not encode the ratio", bad_encoding));
    verify(bad_p == 0, $sformatf("%0d steps with P outside 6 to 8", bad_p));
    verify(bad_ratio == 0, $sformatf("%0d steps with the ratio outside 26 to 33", bad_ratio));
    expected = longint'(STEPS) * fraction;
    error = total * longint'(1 << 17) - expected;
    if (error < 0) error = -error;
    // half an LSB of K
    verify(2 * error <= longint'(STEPS), $sformatf("mean %.3e of a ratio step from K / 2^17",
                                                   real'(error) / real'(1 << 17) / STEPS));
    end_case($sformatf("quantiser input %.3f to %.3f ratio steps, mean error %0.3e of a ratio step",
                       real'(input_min) / (2 * HALF), real'(input_max) / (2 * HALF),
                       real'(error) / real'(1 << 17) / STEPS));
  endtask

  initial begin
    // MEAN AND INPUT RANGE
    long_run(29, 45056, 1'b1);
    long_run(29, 0, 1'b1);
    long_run(29, KMAX, 1'b1);
    long_run(29, 1, 1'b1);
    long_run(28, 0, 1'b1);
    long_run(28, 77777, 1'b1);
    long_run(30, KMAX, 1'b1);
    long_run(30, 12345, 1'b1);
    long_run(29, 45056, 1'b0);
    long_run(30, KMAX, 1'b0);

    // ENCODING OF EVERY INSTANTANEOUS RATIO
    begin_case("dsm3_encoding");
    for (int ratio = 28; ratio <= 30; ratio++) begin
      restart(ratio, 0, 1'b1);
      for (int level = -2; level <= 3; level++) begin
        force dut.y = 3'(level);
        #1;
        verify(4 * int'(p) + int'(s) == ratio + level, $sformatf("ratio %0d encoded as %0d", ratio + level,
                                                                 4 * int'(p) + int'(s)));
        verify(int'(p) == (ratio + level) / 4 && int'(s) == (ratio + level) % 4,
               $sformatf("ratio %0d split as P %0d S %0d", ratio + level, p, s));
        release dut.y;
      end
    end
    end_case("ratios 26 to 33");

    $display("steps = %0d", steps_run);
    $display("failures = %0d", failures);
    $finish;
  end

  // STEP LIMIT
  // Counted in divider periods of simulated time.
  initial begin
    int limit;
    if (!$value$plusargs("step_limit=%d", limit)) $fatal(1, "no +step_limit given");
    repeat (limit) #8;
    $display("step limit of %0d divider periods reached", limit);
    $finish;
  end

endmodule
