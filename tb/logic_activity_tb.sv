// Runs the synthesised logic to lock in the behavioural plant and records its switching activity.
`timescale 1ns / 1ps

module logic_activity_tb;

  logic rst_n = 1'b1;
  logic [3:0] addr = '0;
  logic [31:0] wdata = '0;
  logic write = 1'b0;
  wire [31:0] rdata;
  wire [4:0] band, icode;
  wire bias_en, cp_en, force_en, lock, fault, mon_flag;
  wire [1:0] sel, s;
  wire [3:0] p, fault_code;
  wire ref_clk, ref_late, div, div_late, mon, up, dn;

  logic_plant plant (.*);
  synth_logic dut (.*);

  string tables;
  real waited;

  initial begin
    if (!$value$plusargs("tables=%s", tables)) tables = "tests/cases";
    plant.load_table({tables, "/band_tables_tt.csv"});
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;

    // The loop's fraction 0.34375 at N 29.
    @(negedge ref_clk);
    addr = 4'd1;
    wdata = {10'b0, 5'd29, 17'd45056};
    write = 1'b1;
    @(negedge ref_clk);
    write = 1'b0;
    addr = 4'd0;

    waited = 0;
    while (lock !== 1'b1 && waited < 1.2e6) begin
      #1000;
      waited = waited + 1000;
    end
    if (lock !== 1'b1) $fatal(1, "no lock after %0.0f us (fault %b code %d)", waited / 1000, fault, fault_code);

    $dumpfile("logic_activity.vcd");
    $dumpvars(0, dut);
    #32768;
    $finish;
  end

endmodule
