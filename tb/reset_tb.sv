// Reset test of the whole logic: no output may be unknown once the reference has run after reset.
`timescale 1ns / 1ps

module reset_tb;

  logic ref_clk, div, mon, ref_late, div_late, up, dn, rst_n, write;
  logic [3:0] addr;
  logic [31:0] wdata;
  wire [31:0] rdata;
  wire [4:0] band, icode;
  wire bias_en, cp_en, force_en, lock, fault, mon_flag;
  wire [1:0] sel, s;
  wire [3:0] p, fault_code;

  synth_logic dut (.*);

  integer unknown_outputs = 0;   // output bits found unknown, summed over the orders
  logic [67:0] unknown;
  integer checked = 0;
  logic running = 1'b0;
  real first_edge[3];      // ns, first rising edge of ref, div and mon
  real half_period[3];

  // CLOCKS
  // Each clock starts at its own first edge and runs at its own rate; the
  // detector outputs are made from ref and div as in a locked loop.
  initial begin
    half_period[0] = 4.0;
    half_period[1] = 4.1;
    half_period[2] = 4.4;
  end

  always begin
    ref_clk = 1'b0;
    wait (running);
    #(first_edge[0]);
    while (running) begin
      ref_clk = 1'b1;
      #(half_period[0]);
      ref_clk = 1'b0;
      #(half_period[0]);
    end
  end

  always begin
    div = 1'b0;
    wait (running);
    #(first_edge[1]);
    while (running) begin
      div = 1'b1;
      #(half_period[1]);
      div = 1'b0;
      #(half_period[1]);
    end
  end

  always begin
    mon = 1'b0;
    wait (running);
    #(first_edge[2]);
    while (running) begin
      mon = 1'b1;
      #(half_period[2]);
      mon = 1'b0;
      #(half_period[2]);
    end
  end

  always @(ref_clk) ref_late <= #1.2 ref_clk;
  always @(div) div_late <= #1.2 div;

  always @(posedge ref_clk) begin
    up = 1'b1;
    #0.3 up = 1'b0;
  end

  always @(posedge div) begin
    dn = 1'b1;
    #0.3 dn = 1'b0;
  end

  // CHECK
  task automatic look(input integer order);
    logic [67:0] outputs;
    integer index;
    outputs = {rdata, band, icode, bias_en, cp_en, force_en, sel, p, s, lock, fault, fault_code, mon_flag};
    checked = checked + 1;
    for (index = 0; index < 68; index = index + 1)
      if ((outputs[index] === 1'bx || outputs[index] === 1'bz) && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("order %0d: output bit %0d unknown at %0t", order, index, $time);
      end
  endtask

  // ORDERS OF THE FIRST EDGES
  // Outputs are checked from the first reference edge after reset, over the
  // register addresses and through the whole start-up.
  integer order, cycle;
  integer orders[18];

  initial begin
    {orders[0], orders[1], orders[2]} = {32'd0, 32'd1, 32'd2};
    {orders[3], orders[4], orders[5]} = {32'd0, 32'd2, 32'd1};
    {orders[6], orders[7], orders[8]} = {32'd1, 32'd0, 32'd2};
    {orders[9], orders[10], orders[11]} = {32'd1, 32'd2, 32'd0};
    {orders[12], orders[13], orders[14]} = {32'd2, 32'd0, 32'd1};
    {orders[15], orders[16], orders[17]} = {32'd2, 32'd1, 32'd0};
    {write, addr, wdata} = '0;
    {ref_late, div_late, up, dn} = '0;
    rst_n = 1'b1;

    for (order = 0; order < 6; order = order + 1) begin
      // Clocks start one after another, 1.5 ns apart, after reset is released.
      first_edge[orders[3 * order]] = 5.0;
      first_edge[orders[3 * order + 1]] = 6.5;
      first_edge[orders[3 * order + 2]] = 8.0;
      unknown = '0;
      #1 rst_n = 1'b0;
      #20 rst_n = 1'b1;
      running = 1'b1;
      @(posedge ref_clk);
      #0.5;
      for (cycle = 0; cycle < 4000; cycle = cycle + 1) begin
        addr = cycle % 8;
        #1 look(order);
        @(posedge ref_clk);
        #0.5;
      end
      running = 1'b0;
      for (cycle = 0; cycle < 68; cycle = cycle + 1) unknown_outputs = unknown_outputs + unknown[cycle];
      #20;
    end

    $display("checked = %0d", checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
