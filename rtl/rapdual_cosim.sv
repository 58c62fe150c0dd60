// d_cosim top of the conversion control for the transistor benches (ngspice + Icarus).
// d_cosim takes one input vector and one output vector: this wrapper packs the pins.
//   din  = {clk, rst_n, start, test_mode, cmp}
//   dout = {sel_in, sel_gnd, sel_ref, rst_int, code[7:0], count[8:0], done, busy, overrange, error}
// d_cosim maps the first node listed in the bench to the vector's most significant bit, so
// the bench lists the nodes in the order of these concatenations.

`timescale 1ns / 1ps

module rapdual_cosim (
    input  logic [4:0]  din,
    output logic [24:0] dout
);
  logic [7:0] code;
  logic [8:0] count;
  logic sel_in, sel_gnd, sel_ref, rst_int, done, busy, overrange, error;

  rapdual_ctrl ctrl (
      .clk(din[4]), .rst_n(din[3]), .start(din[2]), .test_mode(din[1]), .cmp(din[0]),
      .sel_in, .sel_gnd, .sel_ref, .rst_int, .code, .count, .done, .busy, .overrange, .error);

  assign dout = {sel_in, sel_gnd, sel_ref, rst_int, code, count, done, busy, overrange, error};
endmodule
