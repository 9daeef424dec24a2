// Self-checking testbench of the modulator: mean, range and pulse-swallow encoding.
`timescale 1ns / 1ps

module dsm3_tb;

  localparam int STEPS = 1 << 20;
  localparam int KMAX = (1 << 17) - 1;

  logic div = 1'b1;
  logic rst_n = 1'b1;
  logic [4:0] n = 5'd29;
  logic [16:0] k = '0;
  logic dither_en = 1'b1;
  logic [3:0] p;
  logic [1:0] s;
  logic signed [2:0] y;

  int failures = 0;
  int seen_min, seen_max;

  dsm3 dut (.*);

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s (n=%0d k=%0d y=%0d p=%0d s=%0d)", what, n, k, y, p, s);
  endtask

  task automatic step();
    #4 div = 1'b0;
    #4 div = 1'b1;
  endtask

  task automatic restart(input int ratio, input int fraction);
    n = 5'(ratio);
    k = 17'(fraction);
    #1 rst_n = 1'b0;
    #1;
    if (4 * int'(p) + int'(s) != ratio) fail("reset encoding");
    #1 rst_n = 1'b1;
  endtask

  // ONE LONG RUN
  // The sum of the outputs may differ from STEPS * K / 2^17 only by the
  // bounded state of the noise-shaping filter and the dither's share.
  task automatic long_run(input int ratio, input int fraction);
    longint total = 0;
    longint expected, error;
    int ratio_now, level;
    restart(ratio, fraction);
    seen_min = 99;
    seen_max = -99;
    repeat (STEPS) begin
      step();
      level = int'(y);
      total += level;
      if (level < seen_min) seen_min = level;
      if (level > seen_max) seen_max = level;
      ratio_now = ratio + level;
      if (level < -2 || level > 3) fail("output out of range");
      if (4 * int'(p) + int'(s) != ratio_now) fail("P, S do not encode the ratio");
      if (p < 6 || p > 8) fail("P out of range");
      if (ratio_now < 26 || ratio_now > 33) fail("ratio out of range");
    end
    expected = longint'(STEPS) * fraction;
    error = total * longint'(1 << 17) - expected;
    if (error < 0) error = -error;
    $display("n=%0d k=%0d: mean error %0.3e of a ratio step, outputs %0d to %0d", ratio, fraction,
             real'(error) / real'(1 << 17) / STEPS, seen_min, seen_max);
    // half an LSB of K
    if (2 * error > longint'(STEPS)) fail("mean differs from K / 2^17");
  endtask

  initial begin
    // MEAN AND RANGE
    long_run(29, 45056);
    long_run(29, 0);
    long_run(29, KMAX);
    long_run(29, 1);
    long_run(28, 0);
    long_run(28, 77777);
    long_run(30, KMAX);
    long_run(30, 12345);

    // ENCODING OF EVERY INSTANTANEOUS RATIO
    for (int ratio = 28; ratio <= 30; ratio++) begin
      restart(ratio, 0);
      for (int level = -2; level <= 3; level++) begin
        force dut.y = 3'(level);
        #1;
        if (4 * int'(p) + int'(s) != ratio + level) fail("encoding");
        if (int'(p) != (ratio + level) / 4 || int'(s) != (ratio + level) % 4) fail("P, S split");
        release dut.y;
      end
    end

    if (failures == 0) $display("PASS dsm3_tb");
    else $display("FAILED dsm3_tb: %0d failures", failures);
    $finish;
  end

endmodule
