// Rapdual's zero trim: code_trim from the present count and the calibration's sum of counts.

`timescale 1ns / 1ps

module rapdual_trim (
    input  logic [11:0] sum,        // S, the trim register
    input  logic [8:0]  n2,         // the present count, 1..321
    output logic [7:0]  code_trim   // valid for n2 >= 1; the control gives 0 for count 0
);
  logic signed [12:0] e;            // S - 2304: -2296..264
  logic        [9:0]  m;            // 128 + N2: 129..449
  logic signed [23:0] x;            // t + 1663
  logic signed [15:0] y;            // floor(x / 256)
  logic        [12:0] z;            // y + 4030 (13 * 310): 9..4499
  logic        [25:0] zp;           // z * 5042
  logic        [9:0]  q;            // floor(z / 13) = floor((t + 1663)/3328) + 310
  logic signed [11:0] r;            // 288 - N2 + floor(...): q - 22 - N2

  // Rapdual zero trim: code_trim from the present count N2 and the sum S of 8 test-mode counts,
  //     t = (S - 2304)(128 + N2),   code_trim = clamp(288 - N2 + ceil((t - 1664)/3328), 0, 255),
  // that is clamp(288 - round(N2 - d), 0, 255) with d = (N0 - 288)(128 + N2)/416, N0 = S/8, and
  // round half up. Combinational: its inputs change once a conversion (count) and once a
  // calibration (S), so it draws almost no switching power.
  //
  // ceil((t - 1664)/3328) = floor((t + 1663)/3328) = floor(floor((t + 1663)/256)/13), and the
  // division by 13 is a multiplication by 5042/2^16 on z = y + 13*310 >= 0, which is exact for
  // z < 6553 (5042*13 = 2^16 + 10). Over the reachable inputs (S 8..2568, N2 1..321) z runs
  // 9..4499; tb/rapdual_ctrl_tb.sv compares this block with the formula at every such pair.
  // Outside them (S < 8 or S > 2568 cannot come from 8 counts of 1..321) the widths wrap.
  assign e  = $signed({1'b0, sum}) - 13'sd2304;
  assign m  = 10'd128 + {1'b0, n2};
  assign x  = e * $signed({1'b0, m}) + 24'sd1663;
  assign y  = 16'(x >>> 8);
  assign z  = 13'(y + 16'sd4030);
  assign zp = z * 26'd5042;
  assign q  = zp[25:16];
  assign r  = $signed({2'b00, q}) - 12'sd22 - $signed({3'b000, n2});
  assign code_trim = (r < 0) ? 8'd0 : ((r > 12'sd255) ? 8'd255 : r[7:0]);
endmodule
