// Bench of the conversion control with a behavioural integrator and comparator.
//
// The integrator is the ideal inverting RC integrator of the plan (Rapdual architecture,
// "Signal flow"): vg = vcm + vos, dout/dt = (vg - v(rfar))/RC, and with rst_int closed out
// relaxes to vg with a 0.6 us time constant (the plan's worst Ron * 30 pF). out is clipped at
// the rails (0 V, 1.8 V), as a real op-amp is. The comparator decides on the falling clock
// edge (cmp = out > vcm + vcmp) and can be stuck low or high. Time steps of 20 ns.
//
// Prints one line per failed check ("FAIL ...") and at the end "failures = N".

`timescale 1ns / 1ps

module rapdual_ctrl_tb;

  localparam real VCM   = 1.125;
  localparam real VREFP = 1.625;
  localparam real VDD   = 1.8;
  localparam real RC    = 600e-6;   // s
  localparam real TAU_R = 0.6e-6;   // reset time constant, s
  localparam real DT    = 20e-9;    // integration step, s
  localparam real KCLK  = 1e-6;     // clock period, s

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, cmp;
  logic sel_in, sel_gnd, sel_ref, rst_int, done, busy, error;
  logic [7:0] code;

  rapdual_ctrl dut (.*);

  // ---- behavioural analog ----
  real vin = 0.0, vos = 0.0, vcmp = 0.0, vout = VCM;
  int  stuck = 0;                  // 0 normal, 1 stuck low, 2 stuck high
  int  failures = 0, checks = 0;

  always #500 clk = ~clk;         // 1 MHz

  always #20 begin : integrate
    real vg, vr;
    vg = VCM + vos;
    if (rst_int) vout = vout + (vg - vout) * (DT / TAU_R);
    else begin
      vr = sel_in ? vin : (sel_ref ? VREFP : 0.0);   // sel_gnd or nothing: vss
      vout = vout + (vg - vr) * (DT / RC);
    end
    if (vout > VDD) vout = VDD;
    if (vout < 0.0) vout = 0.0;
  end

  always @(negedge clk) begin
    case (stuck)
      1: cmp <= 1'b0;
      2: cmp <= 1'b1;
      default: cmp <= (vout > VCM + vcmp);
    endcase
  end
  initial cmp = 1'b0;

  // ---- checks on every clock ----
  // The select lines are one-hot at every rising edge (after the flip-flops settle).
  always @(posedge clk) begin
    #1;
    if (rst_n && (sel_in + sel_gnd + sel_ref) != 1) fail($sformatf("select lines not one-hot: in %0b gnd %0b ref %0b", sel_in, sel_gnd, sel_ref));
    if (rst_n && !busy && !(sel_gnd && rst_int)) fail("idle without the integrator in reset (rfar = vss, rst_int = 1)");
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL t=%0d us: %s", $time / 1000, what);
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  // One conversion: start high for one rising edge, then watch until busy falls.
  // Returns the code after it, whether done pulsed, the error flag, PRE_RD and RUN_DOWN
  // lengths (clocks with sel_ref high in its first and second stints) and the clocks from
  // the start-sampling edge to the end of DONE.
  task automatic convert(input real v, output int c, output int ndone, output bit err,
                         output int prerd, output int n2, output int nclk);
    int stint;
    bit last_ref;
    vin = v;
    @(negedge clk) start = 1'b1;
    @(posedge clk); #1;             // start sampled here
    start = 1'b0;
    ndone = 0; prerd = 0; n2 = 0; stint = 0; last_ref = 0; nclk = 0;
    while (busy && nclk < 1000) begin
      if (sel_ref && !last_ref) stint++;
      if (sel_ref && stint == 1) prerd++;
      if (sel_ref && stint == 2) n2++;
      if (done) ndone++;
      last_ref = sel_ref;
      @(posedge clk); #1;
      nclk++;
    end
    if (nclk >= 1000) fail("conversion never ended");
    c = code; err = error;
  endtask

  // Comparator offset that puts the PRE_RD trip 0.75 clock before the falling edge at
  // (target - 0.5) clocks, so the sampled PRE_RD lasts exactly `target` clocks (vos = 0):
  // out rises 24 * vcm/RC in GND_INT and falls 0.5/RC a clock in PRE_RD.
  function automatic real vcmp_for(input int target);
    real rise, fall;
    rise = 24.0 * VCM * KCLK / RC;
    fall = (VREFP - VCM) * KCLK / RC;
    return rise - (target - 0.75) * fall;
  endfunction

  task automatic idle(input int n);
    repeat (n) @(posedge clk);
  endtask

  int c, nd, p, n2, nclk, c_before;
  bit e;
  real vtest[7] = '{0.0, 0.25, 0.75, 0.996, -0.01, 1.0, 1.05};
  int  lo[7]    = '{0,   64,   192,  254,   0,     255, 255};
  int  hi[7]    = '{0,   64,   192,  255,   0,     255, 255};

  initial begin
    // -- after rst_n: IDLE holds the integrator in reset, even from a charged cint --
    vout = VDD;                    // cint charged, as after a long idle with reset open
    #3000 rst_n = 1'b1;
    idle(10);
    check(sel_gnd && rst_int && !busy && !error && !done, "IDLE after rst_n: rfar = vss, rst_int = 1, not busy");
    check(vout < VCM + 1e-3 && vout > VCM - 1e-3, $sformatf("IDLE discharges cint: out %.4f V", vout));

    // -- codes over the range and just beyond both ends --
    foreach (vtest[i]) begin
      convert(vtest[i], c, nd, e, p, n2, nclk);
      check(!e && nd == 1 && c >= lo[i] && c <= hi[i],
            $sformatf("vin %.3f V: code %0d (want %0d..%0d), done %0d, error %0b, PRE_RD %0d, N2 %0d",
                      vtest[i], c, lo[i], hi[i], nd, e, p, n2));
      idle(3);
    end

    // -- run-down cut at 321 (far below zero): code 0, no error --
    convert(-0.2, c, nd, e, p, n2, nclk);
    check(!e && nd == 1 && c == 0 && n2 == 321, $sformatf("vin -0.2 V: N2 %0d (want the cut 321), code %0d", n2, c));

    // -- slow PRE_RD of 72 clocks still converts; 73 times out --
    vcmp = vcmp_for(72);
    convert(0.75, c, nd, e, p, n2, nclk);
    check(p == 72 && !e && nd == 1 && c == 192, $sformatf("PRE_RD 72: PRE_RD %0d, code %0d, error %0b", p, c, e));
    check(nclk <= 550, $sformatf("longest conversion: %0d clocks", nclk));
    c_before = code;
    vcmp = vcmp_for(73);
    convert(0.75, c, nd, e, p, n2, nclk);
    check(p == 73 && e && nd == 0 && c == c_before && n2 == 0,
          $sformatf("PRE_RD 73: PRE_RD %0d, error %0b, done %0d, code %0d (kept %0d), run-down %0d", p, e, nd, c, c_before, n2));
    idle(5);
    check(error && !busy && sel_gnd && rst_int, "after timeout: error held, idle in reset");

    // -- the other end: a trip at 24 is accepted, at 23 it is an error --
    vcmp = vcmp_for(24);
    convert(0.25, c, nd, e, p, n2, nclk);
    check(p == 24 && !e && nd == 1 && c == 64, $sformatf("PRE_RD 24: PRE_RD %0d, code %0d, error %0b", p, c, e));
    c_before = code;
    vcmp = vcmp_for(23);
    convert(0.25, c, nd, e, p, n2, nclk);
    check(p == 23 && e && nd == 0 && c == c_before, $sformatf("PRE_RD 23: PRE_RD %0d, error %0b, done %0d", p, e, nd));
    vcmp = 0.0;

    // -- comparator stuck low: error, no code (not full scale) --
    stuck = 1;
    c_before = code;
    convert(0.1, c, nd, e, p, n2, nclk);
    check(e && nd == 0 && c == c_before, $sformatf("cmp stuck low: error %0b, done %0d, code %0d", e, nd, c));
    // -- comparator stuck high: timeout, error, no code --
    stuck = 2;
    convert(0.9, c, nd, e, p, n2, nclk);
    check(e && nd == 0 && c == c_before && p == 73, $sformatf("cmp stuck high: error %0b, done %0d, PRE_RD %0d", e, nd, p));
    stuck = 0;

    // -- the next start clears error and converts --
    convert(0.5, c, nd, e, p, n2, nclk);
    check(!e && nd == 1 && c == 128, $sformatf("after errors: code %0d, error %0b", c, e));

    // -- a start while busy is ignored --
    vin = 0.75;
    @(negedge clk) start = 1'b1;
    @(posedge clk); #1 start = 1'b0;
    idle(200);
    @(negedge clk) start = 1'b1;    // mid-conversion
    @(posedge clk); #1 start = 1'b0;
    nd = 0; nclk = 0;
    while (busy && nclk < 1000) begin @(posedge clk); #1; nclk++; if (done) nd++; end
    check(nd == 1 && code == 192 && !busy, $sformatf("start while busy: done %0d, code %0d", nd, code));

    // -- back-to-back: start held high, three conversions of 0.25 V --
    vin = 0.25;
    nd = 0; nclk = 0;
    @(negedge clk) start = 1'b1;
    while (nd < 3 && nclk < 2000) begin
      @(posedge clk); #1; nclk++;
      if (done) begin
        nd++;
        check(code == 64, $sformatf("back-to-back conversion %0d: code %0d", nd, code));
      end
    end
    start = 1'b0;
    check(nd == 3, $sformatf("back-to-back: %0d conversions in %0d clocks", nd, nclk));
    while (busy) @(posedge clk);

    // -- a long idle: held in reset throughout (checked every clock), then converts --
    idle(600);
    check(vout < VCM + 1e-3 && vout > VCM - 1e-3, $sformatf("after 600 us idle: out %.4f V", vout));
    convert(0.75, c, nd, e, p, n2, nclk);
    check(!e && nd == 1 && c == 192, $sformatf("after a long idle: code %0d", c));

    // -- rst_n mid-conversion: back to IDLE, no code --
    c_before = code;
    vin = 0.3;
    @(negedge clk) start = 1'b1;
    @(posedge clk); #1 start = 1'b0;
    idle(100);
    #200 rst_n = 1'b0;
    #1000;
    check(!busy && sel_gnd && rst_int && !done && code == 0, "rst_n mid-conversion: idle in reset, code cleared");
    rst_n = 1'b1;
    idle(5);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
