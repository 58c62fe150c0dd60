// Activity bench of the routed conversion control, for the flow's power figure
// (flow/run.sh): the flow's gate-level netlist with the kit's functional cell models,
// converting 0.75 V back to back (start held high; cal low, so the trim's clock gate stays
// shut) with the ideal integrator and comparator at RC 600 us. It dumps every net of the netlist to the file named by the
// plusarg +VCD_FILE= over the reset (rst_n released at 3.2 us) and three conversions, and
// checks that each conversion gives code 192 (code_trim too: no calibration), count 96, no
// error and no overrange.
// Prints "gl_conversions = N" and "gl_failures = N".

`timescale 1ns / 1ps

module rapdual_ctrl_power_tb;

  localparam real VCM = 1.125, VREFP = 1.625, RC = 600e-6, DT = 20e-9, TAU_R = 0.6e-6;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, test_mode = 1'b0, cal = 1'b0, cmp = 1'b0;
  wire sel_in, sel_gnd, sel_ref, rst_int, done, busy, overrange, error;
  wire [7:0] code, code_trim;
  wire [8:0] count;

  rapdual_ctrl dut (.clk, .rst_n, .start, .test_mode, .cal, .cmp, .sel_in, .sel_gnd, .sel_ref,
                    .rst_int, .code, .code_trim, .count, .done, .busy, .overrange, .error);

  real vin = 0.75, vout = VCM;
  always #500 clk = ~clk;
  always #20 begin
    if (rst_int === 1'b1) vout = vout + (VCM - vout) * (DT / TAU_R);
    else vout = vout + (VCM - (sel_in ? vin : (sel_ref ? VREFP : 0.0))) * (DT / RC);
  end
  always @(negedge clk) cmp <= (vout > VCM);

  int n = 0, bad = 0;
  string vcd;
  initial begin
    if (!$value$plusargs("VCD_FILE=%s", vcd)) vcd = "rapdual_ctrl_power.vcd";
    $dumpfile(vcd);
    $dumpvars(0, dut);
    #3200 rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    while (n < 3) begin
      @(posedge clk); #1;
      if (done === 1'b1) begin
        n++;
        if (code !== 8'd192 || code_trim !== 8'd192 || count !== 9'd96 || error !== 1'b0 || overrange !== 1'b0) begin
          bad++;
          $display("FAIL conversion %0d: code %b code_trim %b count %b error %b overrange %b", n, code, code_trim, count, error, overrange);
        end
      end
      if ($time > 2_000_000) begin bad++; $display("FAIL: no third conversion by 2 ms"); n = 3; end
    end
    @(posedge clk);
    $dumpflush;
    $display("gl_conversions = %0d", n);
    $display("gl_failures = %0d", bad);
    $finish;
  end
endmodule
