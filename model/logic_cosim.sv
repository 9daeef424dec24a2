// Synthesizer logic wrapped with one input and one output vector for ngspice's d_cosim.
//
// The node lists of a d_cosim instance are taken MSB first, so the first node
// of each list below carries bit 49 of din and bit 59 of dout. d_cosim garbles
// ports wider than 32 bits, so each vector is split into two ports, high half
// first; the node lists are the same as for one 50-bit and one 60-bit vector.
//
// | din bits | Signal        |  | dout bits | Signal          |
// |----------|---------------|--|-----------|-----------------|
// | 49       | ref_clk       |  | 59:55     | band[4:0]       |
// | 48       | div           |  | 54:50     | icode[4:0]      |
// | 47       | mon           |  | 49        | bias_en         |
// | 46       | ref_late      |  | 48        | cp_en           |
// | 45       | div_late      |  | 47        | force_en        |
// | 44       | up            |  | 46:45     | sel[1:0]        |
// | 43       | dn            |  | 44:41     | p[3:0]          |
// | 42       | rst_n         |  | 40:39     | s[1:0]          |
// | 41       | write         |  | 38        | lock            |
// | 40:37    | addr[3:0]     |  | 37        | fault           |
// | 36:5     | wdata[31:0]   |  | 36:33     | fault_code[3:0] |
// | 4:0      | spare, tied 0 |  | 32        | mon_flag        |
// |          |               |  | 31:0      | rdata[31:0]     |
`timescale 1ns / 1ps

module logic_cosim (
    input  logic [24:0] din_hi,
    input  logic [24:0] din_lo,
    output logic [29:0] dout_hi,
    output logic [29:0] dout_lo
);

  logic [49:0] din;
  logic [59:0] dout;

  assign din = {din_hi, din_lo};
  assign {dout_hi, dout_lo} = dout;

  logic [31:0] rdata;
  logic [4:0] band, icode;
  logic bias_en, cp_en, force_en, lock, fault, mon_flag;
  logic [1:0] sel, s;
  logic [3:0] p, fault_code;

  synth_logic core (
      .ref_clk(din[49]),
      .div(din[48]),
      .mon(din[47]),
      .ref_late(din[46]),
      .div_late(din[45]),
      .up(din[44]),
      .dn(din[43]),
      .rst_n(din[42]),
      .write(din[41]),
      .addr(din[40:37]),
      .wdata(din[36:5]),
      .rdata,
      .band,
      .icode,
      .bias_en,
      .cp_en,
      .force_en,
      .sel,
      .p,
      .s,
      .lock,
      .fault,
      .fault_code,
      .mon_flag
  );

  assign dout = {band, icode, bias_en, cp_en, force_en, sel, p, s, lock, fault, fault_code, mon_flag, rdata};

  // Spare inputs are read so that lint sees every bit of din used.
  logic unused;
  assign unused = ^din[4:0];

endmodule
