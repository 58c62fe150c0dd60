// The conversion control packed for ngspice's d_cosim: one input vector, the outputs in two ports.

`timescale 1ns / 1ps

module rapdual_cosim (
    input  logic [5:0]  din,
    output logic [16:0] dout_a,
    output logic [15:0] dout_b
);
  // d_cosim takes one input vector; the outputs are one vector in two ports, since its Icarus
  // shim moves each port as one 32-bit word (a 33-bit port stalls the run: note "d_cosim: a
  // port wider than 32 bits"):
  //   din          = {clk, rst_n, start, test_mode, cal, cmp}
  //   {dout_a, dout_b} = {sel_in, sel_gnd, sel_ref, rst_int, code[7:0], code_trim[7:0], count[8:0],
  //                       done, busy, overrange, error}   (33 bits: dout_a the first 17)
  // d_cosim maps the first node listed in the bench to the input's most significant bit, and
  // the output nodes to dout_a's bits from its most significant, then dout_b's, so the bench
  // lists the nodes in the order of these concatenations.
  logic [7:0] code, code_trim;
  logic [8:0] count;
  logic sel_in, sel_gnd, sel_ref, rst_int, done, busy, overrange, error;

  rapdual_ctrl ctrl (
      .clk(din[5]), .rst_n(din[4]), .start(din[3]), .test_mode(din[2]), .cal(din[1]), .cmp(din[0]),
      .sel_in, .sel_gnd, .sel_ref, .rst_int, .code, .code_trim, .count, .done, .busy, .overrange,
      .error);

  assign {dout_a, dout_b} = {sel_in, sel_gnd, sel_ref, rst_int, code, code_trim, count, done, busy, overrange, error};
endmodule
