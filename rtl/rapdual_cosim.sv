// d_cosim top of the conversion control for the transistor benches (ngspice + Icarus).
// d_cosim takes one input vector and one output vector: this wrapper packs the pins.
//   din  = {clk, rst_n, start, test_mode, cal, cmp}
//   dout = {sel_in, sel_gnd, sel_ref, rst_int, code[7:0], code_trim[7:0], count[8:0], done, busy,
//           overrange, error}
// d_cosim maps the first node listed in the bench to the vector's most significant bit, so
// the bench lists the nodes in the order of these concatenations.

`timescale 1ns / 1ps

module rapdual_cosim (
    input  logic [5:0]  din,
    output logic [32:0] dout
);
  logic [7:0] code, code_trim;
  logic [8:0] count;
  logic sel_in, sel_gnd, sel_ref, rst_int, done, busy, overrange, error;

  rapdual_ctrl ctrl (
      .clk(din[5]), .rst_n(din[4]), .start(din[3]), .test_mode(din[2]), .cal(din[1]), .cmp(din[0]),
      .sel_in, .sel_gnd, .sel_ref, .rst_int, .code, .code_trim, .count, .done, .busy, .overrange,
      .error);

  assign dout = {sel_in, sel_gnd, sel_ref, rst_int, code, code_trim, count, done, busy, overrange, error};
endmodule
