// Self-checking bench of the conversion control, against a behavioural integrator and
// comparator.
//
// Analog model, in real arithmetic: vg = vcm + vos, dout/dt = (vg - v(rfar))/RC, and with
// rst_int closed out relaxes to vg with a 0.6 us time constant (Ron * 30 pF at its worst).
// out is clipped at the rails (0 V, 1.8 V), as a real op-amp is. The comparator decides on
// the falling clock edge (cmp = out > vcm + vcmp) and can be stuck low or high. Time steps
// of 20 ns. The model's exact run-down count is
//     N2x = 128 (vcm + vos - v) / (vrefp - vcm - vos),   v = vin, or 0 V in test mode,
// that is 288 - 256 vin for vos = 0; the comparator offset cancels between the two
// run-downs. The residue of PRE_RD (0..1 clock) carries into RUN_DOWN, so the logic's count
// must lie within 1 of N2x (or be the cut, 321), and code, count and overrange must agree:
// code = clamp(288 - count, 0, 255), overrange = (count > 320).
//
// Zero trim: the trim block (rtl/rapdual_trim.sv) is compared with the exact formula
//     code_trim = clamp(288 - N2 + ceil(((S - 2304)(128 + N2) - 1664)/3328), 0, 255)
// at every S of 8..2568 and every N2 of 1..321, and the controller's own code_trim output
// (its trim register and count written by the bench with the clock stopped) at every S of 2160..2448 (N0 270..306) and every
// count of 0..321. Calibrations run on the behavioural integrator: 8 test-mode conversions
// under one busy, the trim register loaded from the sum of the 8 counts the bench reads at
// each done, code_trim from it afterwards; start and cal during a calibration ignored; rst_n,
// a PRE_RD error and an overranging count during a calibration; cal and start together
// (start wins). Until a calibration completes, every conversion's code_trim must equal code.
//
// Reset test: the bench starts with the clock stopped, rst_n high and every input unknown,
// then pulls rst_n low. From that moment on, every output is watched for x or z at each
// change and at both clock edges, through reset with unknown inputs, its release, and the
// whole run (a reset mid-conversion included). Each watched event with an unknown output is
// listed and fails the run's final unknown-output check.
//
// Prints one line per failed check ("FAIL ..."), then "checks = N" and "failures = N".

`timescale 1ns / 1ps

module rapdual_ctrl_tb;

  localparam real VCM   = 1.125;
  localparam real VREFP = 1.625;
  localparam real VDD   = 1.8;
  localparam real TAU_R = 0.6e-6;   // reset time constant, s
  localparam real DT    = 20e-9;    // integration step, s
  localparam real KCLK  = 1e-6;     // clock period, s

  logic clk = 1'b0, rst_n = 1'b1, start = 1'bx, test_mode = 1'bx, cal = 1'bx, cmp;
  logic sel_in, sel_gnd, sel_ref, rst_int, done, busy, overrange, error;
  logic [7:0] code, code_trim;
  logic [8:0] count;

  rapdual_ctrl dut (.*);

  // the trim arithmetic alone, for the sweep over every reachable S and count
  logic [11:0] sw_sum = '0;
  logic [8:0]  sw_n2 = '0;
  logic [7:0]  sw_ct;
  rapdual_trim tref (.sum(sw_sum), .n2(sw_n2), .code_trim(sw_ct));

  // ---- behavioural analog ----
  real rc = 600e-6;                // s: 375 .. 915 us over the corners
  real vin = 0.0, vos = 0.0, vcmp = 0.0, vout = VDD;   // cint charged at power-up
  int  stuck = 0;                  // 0 normal, 1 stuck low, 2 stuck high, 3 unknown (power-up)
  bit  clk_run = 1'b0;
  int  failures = 0, checks = 0;

  always #500 clk = clk_run ? ~clk : clk;   // 1 MHz while running

  always #20 begin : integrate
    real vg, vr;
    vg = VCM + vos;
    if (rst_int === 1'b1) vout = vout + (vg - vout) * (DT / TAU_R);
    else if (rst_int === 1'b0) begin
      vr = (sel_in === 1'b1) ? vin : ((sel_ref === 1'b1) ? VREFP : 0.0);   // sel_gnd or nothing: vss
      vout = vout + (vg - vr) * (DT / rc);
    end
    if (vout > VDD) vout = VDD;
    if (vout < 0.0) vout = 0.0;
  end

  always @(negedge clk) begin
    case (stuck)
      1: cmp <= 1'b0;
      2: cmp <= 1'b1;
      3: cmp <= 1'bx;
      default: cmp <= (vout > VCM + vcmp);
    endcase
  end
  initial cmp = 1'bx;

  task automatic fail(input string what);
    failures++;
    $display("FAIL t=%0d us: %s", $time / 1000, what);
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  // ---- unknown-output watch: from the first reset on, at every output change and clock edge ----
  wire [32:0] outs = {sel_in, sel_gnd, sel_ref, rst_int, code, code_trim, count, done, busy, overrange, error};
  bit xwatch = 1'b0;
  int xevents = 0;
  always @(outs or clk or rst_n) begin
    #0.001;                        // 1 ps on: after the flip-flops of this time step (zero-delay RTL)
    if (xwatch && $isunknown(outs)) begin
      xevents++;
      if (xevents <= 10)
        $display("FAIL t=%0d ns: unknown output: sel_in %b sel_gnd %b sel_ref %b rst_int %b code %b code_trim %b count %b done %b busy %b overrange %b error %b (rst_n %b)",
                 $time, sel_in, sel_gnd, sel_ref, rst_int, code, code_trim, count, done, busy, overrange, error, rst_n);
    end
  end

  // ---- checks on every clock ----
  // The select lines are one-hot at every rising edge (after the flip-flops settle).
  always @(posedge clk) begin
    #1;
    if (rst_n && (sel_in + sel_gnd + sel_ref) != 1) fail($sformatf("select lines not one-hot: in %0b gnd %0b ref %0b", sel_in, sel_gnd, sel_ref));
    if (rst_n && !busy && !(sel_gnd && rst_int)) fail("idle without the integrator in reset (rfar = vss, rst_int = 1)");
  end

  // The reset state of every output.
  function automatic bit at_reset_values();
    return outs === {1'b0, 1'b1, 1'b0, 1'b1, 8'd0, 8'd0, 9'd0, 1'b0, 1'b0, 1'b0, 1'b0};
  endfunction

  // One conversion: start high for one rising edge, then watch until busy falls.
  // Returns the code, count and overrange after it, whether done pulsed, the error flag,
  // PRE_RD and RUN_DOWN lengths (clocks with sel_ref high in its first and second stints),
  // the clocks with sel_in high, the clocks between the two stints with sel_gnd high, and
  // the clocks from the start-sampling edge to the end of DONE.
  int nin, nmid;
  task automatic convert(input real v, input bit tmode, output int c, output int cnt, output bit ovr,
                         output int ndone, output bit err, output int prerd, output int n2, output int nclk);
    int stint;
    bit last_ref;
    vin = v;
    @(negedge clk) begin start = 1'b1; test_mode = tmode; end
    @(posedge clk); #1;             // start and test_mode sampled here
    start = 1'b0;
    ndone = 0; prerd = 0; n2 = 0; stint = 0; last_ref = 0; nclk = 0; nin = 0; nmid = 0;
    while (busy && nclk < 1000) begin
      if (sel_ref && !last_ref) stint++;
      if (sel_ref && stint == 1) prerd++;
      if (sel_ref && stint == 2) n2++;
      if (sel_in) nin++;
      if (!sel_ref && stint == 1 && sel_gnd) nmid++;
      if (done) ndone++;
      last_ref = sel_ref;
      @(posedge clk); #1;
      nclk++;
    end
    if (nclk >= 1000) fail("conversion never ended");
    c = code; cnt = count; ovr = overrange; err = error;
  endtask

  // The model's exact run-down count for input v (0 V in test mode), with the cut.
  function automatic real n2_model(input real v, input bit tmode);
    real veff, n2x;
    veff = tmode ? 0.0 : v;
    n2x = 128.0 * (VCM + vos - veff) / (VREFP - VCM - vos);
    return n2x;
  endfunction

  function automatic int clamp_code(input int n2);
    if (n2 >= 288) return 0;
    else if (n2 <= 33) return 255;
    else return 288 - n2;
  endfunction

  // ---- the zero trim's exact arithmetic ----
  // ceil(a / b) for b > 0 (SystemVerilog's integer division truncates toward zero)
  function automatic int ceil_div(input int a, input int b);
    int q;
    q = a / b;
    if (a > 0 && a % b != 0) q++;
    return q;
  endfunction
  function automatic int floor_div(input int a, input int b);
    int q;
    q = a / b;
    if (a < 0 && a % b != 0) q--;
    return q;
  endfunction
  function automatic int clamp255(input int r);
    return (r < 0) ? 0 : ((r > 255) ? 255 : r);
  endfunction
  // code_trim = clamp(288 - N2 + ceil((t - 1664)/3328), 0, 255), t = (S - 2304)(128 + N2)
  function automatic int trim_ref(input int s_sum, input int n2);
    return clamp255(288 - n2 + ceil_div((s_sum - 2304) * (128 + n2) - 1664, 3328));
  endfunction
  // the same as clamp(288 - round(N2 - t/3328)), round half up: floor((3328 N2 - t + 1664)/3328)
  function automatic int trim_round(input int s_sum, input int n2);
    return clamp255(288 - floor_div(3328 * n2 - (s_sum - 2304) * (128 + n2) + 1664, 3328));
  endfunction

  // What code_trim must read for a count: code until a calibration has completed (since
  // rst_n), else 0 with no result, else the trim of the last completed calibration's sum.
  bit trim_ok_tb = 1'b0;
  int trim_s_tb = 0;
  function automatic int trim_expect(input int cnt);
    if (!trim_ok_tb) return clamp_code(cnt);
    else if (cnt == 0) return 0;
    else return trim_ref(trim_s_tb, cnt);
  endfunction

  // A valid conversion's result against the model: count within 1 of N2x (or the cut at
  // 321 when N2x reaches it), count equal to the run-down's clocks, code and overrange
  // derived from count, done once, no error, and the input switch as the mode says.
  task automatic check_result(input string what, input real v, input bit tmode, input int c, input int cnt,
                              input bit ovr, input int nd, input bit e, input int n2);
    real n2x;
    bit cnt_ok;
    n2x = n2_model(v, tmode);
    if (n2x >= 321.0) cnt_ok = (cnt == 321);
    else cnt_ok = (cnt >= n2x - 1.0 && cnt <= n2x + 1.0);
    check(!e && nd == 1, $sformatf("%s: done %0d, error %0b", what, nd, e));
    check(cnt_ok, $sformatf("%s: count %0d, model N2 %.2f", what, cnt, n2x));
    check(cnt == n2, $sformatf("%s: count %0d, run-down %0d clocks", what, cnt, n2));
    check(c == clamp_code(cnt), $sformatf("%s: code %0d, count %0d (want code %0d)", what, c, cnt, clamp_code(cnt)));
    check(ovr == (cnt > 320), $sformatf("%s: overrange %0b at count %0d", what, ovr, cnt));
    check(code_trim == trim_expect(cnt), $sformatf("%s: code_trim %0d at count %0d (want %0d%s)", what, code_trim, cnt,
                                                   trim_expect(cnt), trim_ok_tb ? "" : ", = code before a calibration"));
    if (tmode) check(nin == 0 && nmid == 128, $sformatf("%s: test mode: %0d clocks on vin, %0d of RUN_UP on vss (want 0, 128)", what, nin, nmid));
    else       check(nin == 128, $sformatf("%s: %0d clocks on vin (want 128)", what, nin));
  endtask

  // Comparator offset that puts the PRE_RD trip 0.75 clock before the falling edge at
  // (target - 0.5) clocks, so the sampled PRE_RD lasts exactly `target` clocks (vos = 0):
  // out rises 24 * vcm/RC in GND_INT and falls 0.5/RC a clock in PRE_RD.
  function automatic real vcmp_for(input int target);
    real rise, fall;
    rise = 24.0 * VCM * KCLK / rc;
    fall = (VREFP - VCM) * KCLK / rc;
    return rise - (target - 0.75) * fall;
  endfunction

  task automatic idle(input int n);
    repeat (n) @(posedge clk);
  endtask

  // Watch a calibration from just after the edge that sampled cal until busy falls: each done's
  // count against the model (test mode), code, overrange and code_trim checked at it, the
  // counts summed. At the done that completes the 8th good count the bench takes the sum as
  // the trim register. After `change_after` dones the bench sets vos and vcmp to vos_new and
  // comparator `stuck` to stuck_new; at clock `poke_at` it raises start and cal for one edge.
  // Returns the number of done pulses, the sum of the counts, the least and greatest count,
  // the clocks from the sampling edge to busy falling, the error flag after it and the clocks
  // with sel_in high.
  task automatic watch_cal(input string what, input int change_after, input real vos_new, input int stuck_new,
                           input int poke_at, output int ndone, output int sum, output int cmin, output int cmax,
                           output int nclk, output bit err, output int nvin);
    real n2x;
    bit ok;
    ndone = 0; sum = 0; cmin = 999; cmax = -1; nclk = 0; nvin = 0;
    if (change_after == 0) begin vos = vos_new; vcmp = vos_new; stuck = stuck_new; end
    while (busy && nclk < 6000) begin
      if (sel_in) nvin++;
      if (done) begin
        ndone++;
        n2x = n2_model(0.0, 1'b1);
        if (n2x >= 321.0) ok = (count == 321);
        else ok = (count >= n2x - 1.0 && count <= n2x + 1.0);
        check(ok, $sformatf("%s: calibration conversion %0d: count %0d, model N2 %.2f", what, ndone, count, n2x));
        check(code == clamp_code(count) && overrange == (count > 320),
              $sformatf("%s: calibration conversion %0d: code %0d overrange %0b at count %0d", what, ndone, code, overrange, count));
        if (count <= 320) begin
          sum += int'(count);
          if (int'(count) < cmin) cmin = int'(count);
          if (int'(count) > cmax) cmax = int'(count);
          if (ndone == 8) begin trim_ok_tb = 1'b1; trim_s_tb = sum; end
        end
        check(code_trim == trim_expect(count),
              $sformatf("%s: calibration conversion %0d: code_trim %0d at count %0d (want %0d)", what, ndone, code_trim, count, trim_expect(count)));
        if (ndone == change_after) begin vos = vos_new; vcmp = vos_new; stuck = stuck_new; end
      end
      if (nclk == poke_at) begin
        @(negedge clk) begin start = 1'b1; cal = 1'b1; end
        @(posedge clk); #1 begin start = 1'b0; cal = 1'b0; end
      end else begin
        @(posedge clk); #1;
      end
      nclk++;
    end
    if (nclk >= 6000) fail($sformatf("%s: calibration never ended", what));
    err = error;
  endtask

  task automatic calibrate(input string what, input int change_after, input real vos_new, input int stuck_new,
                           input int poke_at, output int ndone, output int sum, output int cmin, output int cmax,
                           output int nclk, output bit err, output int nvin);
    @(negedge clk) begin cal = 1'b1; start = 1'b0; end
    @(posedge clk); #1;             // cal sampled here
    cal = 1'b0;
    watch_cal(what, change_after, vos_new, stuck_new, poke_at, ndone, sum, cmin, cmax, nclk, err, nvin);
  endtask

  // A good calibration at this vos (vcmp = vos keeps PRE_RD near its nominal length): 8 done
  // pulses under one busy, no error, the input never switched in, the counts within 1 of the
  // model, its length that of 8 test-mode conversions.
  task automatic good_cal(input string what, input real v_os, output int sum);
    int nd_, cmin_, cmax_, nclk_, nvin_;
    bit e_;
    real n2x;
    vos = v_os; vcmp = v_os;
    n2x = n2_model(0.0, 1'b1);
    calibrate(what, -1, 0.0, 0, -1, nd_, sum, cmin_, cmax_, nclk_, e_, nvin_);
    check(nd_ == 8 && !e_ && !busy && nvin_ == 0,
          $sformatf("%s: %0d done pulses (want 8), error %0b, %0d clocks on vin", what, nd_, e_, nvin_));
    check(nclk_ >= 8 * (1 + 2 + 24 + 24 + 128 + 1) + sum && nclk_ <= 8 * 550,
          $sformatf("%s: %0d clocks for a sum of %0d", what, nclk_, sum));
    check(trim_ok_tb && trim_s_tb == sum, $sformatf("%s: trim register not taken", what));
    $display("     %s: N0 %.3f (model %.2f), counts %0d..%0d, %0d clocks busy", what, sum / 8.0, n2x, cmin_, cmax_, nclk_);
  endtask

  int c, cnt, nd, p, n2, nclk, c_before, cnt_before, n320, n321;
  bit e, ovr, ovr_before;
  real vtest[7] = '{0.0, 0.25, 0.75, 0.996, -0.01, 1.0, 1.05};
  int  lo[7]    = '{0,   64,   192,  254,   0,     255, 255};
  int  hi[7]    = '{0,   64,   192,  255,   0,     255, 255};
  real rcs[2]   = '{375e-6, 915e-6};
  real voss[2]  = '{2e-3, -2e-3};
  real vcmps[2] = '{-3e-3, 3e-3};
  real vsweep[5] = '{0.0, 0.1, 0.5, 0.8, 0.99};
  // calibrations: the typical part, the largest offset of the op-amp's 100 seeds (3.13 mV), the
  // ends of N0 270..306 (+-21.6 mV at 832 counts/V) and both RC ends; tolerance of code_trim
  // about the ideal code (the trim's second-order residue grows as vos squared: under 1 count
  // to +-7 mV, up to 2 at +-21.6 mV)
  real cal_vos[6] = '{0.0, 3e-3, -3.13e-3, -21.6e-3, 21.6e-3, 7e-3};
  real cal_rc[6]  = '{600e-6, 600e-6, 600e-6, 600e-6, 600e-6, 375e-6};
  int  cal_tol[6] = '{1, 1, 1, 2, 2, 1};
  real vtrim[5]   = '{0.25, 0.75, 0.0, 0.5, 0.996};

  initial begin
    // ==== reset test: power-up with the clock stopped and every input unknown ====
    stuck = 3;
    #100 rst_n = 1'b0;             // asynchronous: no clock edge yet
    xwatch = 1'b1;
    #1;
    check(at_reset_values(), $sformatf("rst_n low, clock stopped: outputs %b (want the reset state)", outs));
    clk_run = 1'b1;                // clock runs, rst_n still low, inputs still unknown
    idle(5);
    #1;
    check(at_reset_values(), $sformatf("5 clocks in reset with unknown inputs: outputs %b", outs));
    @(negedge clk) begin start = 1'b0; test_mode = 1'b0; cal = 1'b0; end
    idle(2);
    #200 rst_n = 1'b1;             // release between clock edges; cmp still unknown
    idle(10);
    #1;
    check(sel_gnd && rst_int && !busy && !error && !done && !overrange && code == 0 && code_trim == 0 && count == 0,
          "IDLE after rst_n: rfar = vss, rst_int = 1, not busy, results cleared (code_trim 0: no result)");
    check(xevents == 0, $sformatf("reset test: %0d events with an unknown output during and after reset", xevents));
    stuck = 0;
    idle(2);
    check(vout < VCM + 1e-3 && vout > VCM - 1e-3, $sformatf("IDLE discharges cint: out %.4f V", vout));

    // ==== codes over the range and just beyond both ends ====
    foreach (vtest[i]) begin
      convert(vtest[i], 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
      check(!e && nd == 1 && c >= lo[i] && c <= hi[i],
            $sformatf("vin %.3f V: code %0d (want %0d..%0d), done %0d, error %0b, PRE_RD %0d, N2 %0d",
                      vtest[i], c, lo[i], hi[i], nd, e, p, n2));
      check_result($sformatf("vin %.3f V", vtest[i]), vtest[i], 1'b0, c, cnt, ovr, nd, e, n2);
      idle(3);
    end

    // ==== offsets and RC at both ends of their range: the model's count, codes within 1 ====
    foreach (rcs[k]) begin
      rc = rcs[k]; vos = voss[k]; vcmp = vcmps[k];
      foreach (vsweep[i]) begin
        convert(vsweep[i], 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
        check_result($sformatf("RC %.0f us, vos %.1f mV, vcmp %.1f mV, vin %.3f V", rc * 1e6, vos * 1e3, vcmp * 1e3, vsweep[i]),
                     vsweep[i], 1'b0, c, cnt, ovr, nd, e, n2);
        idle(2);
      end
    end
    rc = 600e-6; vos = 0.0; vcmp = 0.0;

    // ==== run-down cut at 321 (far below zero): code 0, overrange, no error ====
    convert(-0.2, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    check(!e && nd == 1 && c == 0 && n2 == 321 && cnt == 321 && ovr,
          $sformatf("vin -0.2 V: N2 %0d count %0d (want the cut 321), code %0d, overrange %0b", n2, cnt, c, ovr));

    // ==== the overrange edge: N2 = 320 is in range, 321 is over ====
    n320 = 0; n321 = 0;
    for (int i = 0; i <= 14; i++) begin
      real v;
      v = -0.118 - 0.001 * i;      // model N2 318.2 .. 321.8
      convert(v, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
      check_result($sformatf("edge, vin %.3f V", v), v, 1'b0, c, cnt, ovr, nd, e, n2);
      if (cnt == 320) n320++;
      if (cnt == 321) n321++;
      idle(2);
    end
    check(n320 > 0 && n321 > 0, $sformatf("overrange edge reached from both sides: %0d conversions at 320, %0d at 321", n320, n321));

    // ==== an in-range conversion after an overrange clears the flag ====
    convert(0.5, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    check_result("vin 0.500 V after overrange", 0.5, 1'b0, c, cnt, ovr, nd, e, n2);
    check(!ovr && c == 128, $sformatf("after overrange: code %0d, overrange %0b", c, ovr));

    // ==== test mode: the input tied to vss, count near 288 whatever vin ====
    convert(0.5, 1'b1, c, cnt, ovr, nd, e, p, n2, nclk);
    check_result("test mode, vin 0.500 V", 0.5, 1'b1, c, cnt, ovr, nd, e, n2);
    check(cnt >= 287 && cnt <= 289 && !ovr, $sformatf("test mode, vin 0.5 V: count %0d (want 288 +- 1)", cnt));
    vos = 1.5e-3;                  // a zero error that test mode must show: model N2 289.3
    convert(0.9, 1'b1, c, cnt, ovr, nd, e, p, n2, nclk);
    check_result("test mode, vin 0.900 V, vos 1.5 mV", 0.9, 1'b1, c, cnt, ovr, nd, e, n2);
    vos = 0.0;
    convert(-0.2, 1'b1, c, cnt, ovr, nd, e, p, n2, nclk);
    check_result("test mode, vin -0.200 V", -0.2, 1'b1, c, cnt, ovr, nd, e, n2);
    check(!ovr, "test mode ignores an over-range input");
    // test_mode is sampled with start: dropping it mid-conversion changes nothing
    vin = 0.75;
    @(negedge clk) begin start = 1'b1; test_mode = 1'b1; end
    @(posedge clk); #1 start = 1'b0;
    idle(10);
    test_mode = 1'b0;
    nin = 0; nd = 0; nclk = 0;
    while (busy && nclk < 1000) begin @(posedge clk); #1; nclk++; if (sel_in) nin++; if (done) nd++; end
    check(nd == 1 && nin == 0 && count >= 287 && count <= 289,
          $sformatf("test_mode dropped mid-conversion: done %0d, %0d clocks on vin, count %0d", nd, nin, count));
    // and back to normal conversions
    convert(0.75, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    check_result("normal mode again, vin 0.750 V", 0.75, 1'b0, c, cnt, ovr, nd, e, n2);
    check(c == 192, $sformatf("normal mode again: code %0d", c));

    // ==== slow PRE_RD of 72 clocks still converts; 73 times out ====
    vcmp = vcmp_for(72);
    convert(0.75, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    check(p == 72 && !e && nd == 1 && c == 192, $sformatf("PRE_RD 72: PRE_RD %0d, code %0d, error %0b", p, c, e));
    convert(-0.2, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    check(p == 72 && cnt == 321 && nclk <= 550, $sformatf("longest conversion (PRE_RD %0d, N2 %0d): %0d clocks", p, cnt, nclk));
    // an error keeps the last valid result: here an overrange one
    c_before = code; cnt_before = count; ovr_before = overrange;
    vcmp = vcmp_for(73);
    convert(0.75, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    check(p == 73 && e && nd == 0 && c == c_before && n2 == 0,
          $sformatf("PRE_RD 73: PRE_RD %0d, error %0b, done %0d, code %0d (kept %0d), run-down %0d", p, e, nd, c, c_before, n2));
    check(cnt == cnt_before && ovr == ovr_before && ovr,
          $sformatf("PRE_RD 73: count %0d overrange %0b (kept %0d, %0b)", cnt, ovr, cnt_before, ovr_before));
    idle(5);
    check(error && !busy && sel_gnd && rst_int, "after timeout: error held, idle in reset");

    // ==== the other end: a trip at 24 is accepted, at 23 it is an error ====
    vcmp = vcmp_for(24);
    convert(0.25, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    check(p == 24 && !e && nd == 1 && c == 64 && !ovr, $sformatf("PRE_RD 24: PRE_RD %0d, code %0d, error %0b, overrange %0b", p, c, e, ovr));
    c_before = code; cnt_before = count;
    vcmp = vcmp_for(23);
    convert(0.25, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    check(p == 23 && e && nd == 0 && c == c_before && cnt == cnt_before,
          $sformatf("PRE_RD 23: PRE_RD %0d, error %0b, done %0d, count %0d (kept %0d)", p, e, nd, cnt, cnt_before));
    vcmp = 0.0;

    // ==== comparator stuck low: error, no code (not full scale) ====
    stuck = 1;
    c_before = code; cnt_before = count;
    convert(0.1, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    check(e && nd == 0 && c == c_before && cnt == cnt_before && !ovr, $sformatf("cmp stuck low: error %0b, done %0d, code %0d, count %0d", e, nd, c, cnt));
    // ==== comparator stuck high: timeout, error, no code ====
    stuck = 2;
    convert(0.9, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    check(e && nd == 0 && c == c_before && cnt == cnt_before && p == 73, $sformatf("cmp stuck high: error %0b, done %0d, PRE_RD %0d", e, nd, p));
    // ==== and in test mode ====
    convert(0.9, 1'b1, c, cnt, ovr, nd, e, p, n2, nclk);
    check(e && nd == 0 && c == c_before && cnt == cnt_before && p == 73, $sformatf("cmp stuck high, test mode: error %0b, done %0d, PRE_RD %0d", e, nd, p));
    stuck = 0;

    // ==== the next start clears error and converts ====
    convert(0.5, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    check(!e && nd == 1 && c == 128, $sformatf("after errors: code %0d, error %0b", c, e));

    // ==== a start while busy is ignored ====
    vin = 0.75;
    @(negedge clk) begin start = 1'b1; test_mode = 1'b0; end
    @(posedge clk); #1 start = 1'b0;
    idle(200);
    @(negedge clk) start = 1'b1;    // mid-conversion
    @(posedge clk); #1 start = 1'b0;
    nd = 0; nclk = 0;
    while (busy && nclk < 1000) begin @(posedge clk); #1; nclk++; if (done) nd++; end
    check(nd == 1 && code == 192 && !busy, $sformatf("start while busy: done %0d, code %0d", nd, code));

    // ==== back-to-back: start held high, three conversions of 0.25 V ====
    vin = 0.25;
    nd = 0; nclk = 0;
    @(negedge clk) start = 1'b1;
    while (nd < 3 && nclk < 2000) begin
      @(posedge clk); #1; nclk++;
      if (done) begin
        nd++;
        check(code == 64 && count == 224, $sformatf("back-to-back conversion %0d: code %0d, count %0d", nd, code, count));
      end
    end
    start = 1'b0;
    check(nd == 3, $sformatf("back-to-back: %0d conversions in %0d clocks", nd, nclk));
    while (busy) @(posedge clk);

    // ==== a long idle: held in reset throughout (checked every clock), then converts ====
    idle(600);
    check(vout < VCM + 1e-3 && vout > VCM - 1e-3, $sformatf("after 600 us idle: out %.4f V", vout));
    convert(0.75, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    check(!e && nd == 1 && c == 192, $sformatf("after a long idle: code %0d", c));

    // ==== rst_n mid-conversion, between clock edges: back to IDLE at once, results cleared ====
    vin = -0.2;                    // an overrange first, so that the clearing shows
    convert(vin, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    vin = 0.3;
    @(negedge clk) begin start = 1'b1; test_mode = 1'b1; end
    @(posedge clk); #1 start = 1'b0;
    idle(100);
    #200 rst_n = 1'b0;
    #1;
    check(at_reset_values(), $sformatf("rst_n mid-conversion: outputs %b at once (want the reset state)", outs));
    #1000;
    check(!busy && sel_gnd && rst_int && !done && code == 0 && count == 0 && !overrange,
          "rst_n mid-conversion: idle in reset, results cleared");
    rst_n = 1'b1;
    idle(5);
    // test mode was cleared by rst_n: a start with test_mode low converts vin
    convert(0.25, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    check_result("after rst_n, vin 0.250 V", 0.25, 1'b0, c, cnt, ovr, nd, e, n2);

    // ==== zero trim: the arithmetic against the formula, every reachable S and count ====
    begin
      int nbad, nid;
      nbad = 0; nid = 0;
      for (int sv = 8; sv <= 2568; sv++) begin
        for (int n = 1; n <= 321; n++) begin
          sw_sum = 12'(sv); sw_n2 = 9'(n);
          #0.001;
          checks += 2;
          if (trim_ref(sv, n) != trim_round(sv, n)) begin
            nid++;
            if (nid <= 5) fail($sformatf("trim formula: S %0d N2 %0d: ceil form %0d, round form %0d", sv, n, trim_ref(sv, n), trim_round(sv, n)));
          end
          if (sw_ct !== 8'(trim_ref(sv, n))) begin
            nbad++;
            if (nbad <= 10) fail($sformatf("trim block: S %0d N2 %0d: code_trim %0d (want %0d)", sv, n, sw_ct, trim_ref(sv, n)));
          end
        end
      end
      failures += (nbad > 10 ? nbad - 10 : 0) + (nid > 5 ? nid - 5 : 0);
      $display("     trim block: %0d pairs (S 8..2568, N2 1..321), %0d differ from the formula; ceil and round forms differ at %0d",
               (2568 - 8 + 1) * 321, nbad, nid);
    end

    // ==== the controller's code_trim: trim register and count written by the bench, N0 270..306 ====
    begin
      int nbad;
      nbad = 0;
      @(negedge clk) clk_run = 1'b0;  // clock held low, the logic idle: its registers written here
      dut.trim_ok = 1'b1;
      for (int sv = 2160; sv <= 2448; sv++) begin
        dut.trim_s = 12'(sv);
        for (int n = 0; n <= 321; n++) begin
          dut.count = 9'(n);
          #0.001;
          checks++;
          if (code_trim !== 8'((n == 0) ? 0 : trim_ref(sv, n))) begin
            nbad++;
            if (nbad <= 10) fail($sformatf("code_trim: S %0d count %0d: %0d (want %0d)", sv, n, code_trim, (n == 0) ? 0 : trim_ref(sv, n)));
          end
        end
      end
      failures += (nbad > 10 ? nbad - 10 : 0);
      $display("     code_trim output: %0d pairs (S 2160..2448, count 0..321), %0d wrong", (2448 - 2160 + 1) * 322, nbad);
      #1 rst_n = 1'b0;               // the written values cleared
      #1;
      check(at_reset_values(), $sformatf("rst_n after the forced sweep: outputs %b", outs));
      #100 rst_n = 1'b1;
      trim_ok_tb = 1'b0;
      clk_run = 1'b1;
      idle(5);
    end

    // ==== no calibration yet: code_trim equals code ====
    vos = 3e-3; vcmp = 3e-3;
    convert(0.25, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    check_result("before a calibration, vos 3 mV, vin 0.250 V", 0.25, 1'b0, c, cnt, ovr, nd, e, n2);
    check(code_trim == code, $sformatf("before a calibration: code_trim %0d, code %0d", code_trim, code));

    // ==== a calibration, then conversions on code_trim ====
    foreach (cal_vos[k]) begin
      int s_sum;
      rc = cal_rc[k];
      good_cal($sformatf("calibration, RC %.0f us, vos %.2f mV", rc * 1e6, cal_vos[k] * 1e3), cal_vos[k], s_sum);
      foreach (vtrim[i]) begin
        int ideal;
        ideal = int'(256.0 * vtrim[i]);
        convert(vtrim[i], 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
        check_result($sformatf("trimmed (S %0d), vos %.2f mV, vin %.3f V", s_sum, vos * 1e3, vtrim[i]), vtrim[i], 1'b0, c, cnt, ovr, nd, e, n2);
        check(int'(code_trim) >= ideal - cal_tol[k] && int'(code_trim) <= ideal + cal_tol[k],
              $sformatf("trimmed, vos %.2f mV, vin %.3f V: code_trim %0d, ideal %0d (+-%0d), code %0d", vos * 1e3, vtrim[i], code_trim, ideal, cal_tol[k], c));
        $display("     vos %6.2f mV, RC %3.0f us, vin %.3f V: code %3d, code_trim %3d, count %3d", vos * 1e3, rc * 1e6, vtrim[i], c, code_trim, cnt);
        idle(2);
      end
    end
    rc = 600e-6;

    // ==== start and cal during a calibration: ignored ====
    begin
      int sum0, nd8, cmn, cmx, nck, nvn;
      bit er;
      vos = -3e-3; vcmp = -3e-3;
      calibrate("start and cal mid-calibration", -1, 0.0, 0, 700, nd8, sum0, cmn, cmx, nck, er, nvn);
      check(nd8 == 8 && !er && nvn == 0, $sformatf("start and cal mid-calibration: %0d done pulses, error %0b, %0d clocks on vin", nd8, er, nvn));
      idle(5);
      check(!busy, "start and cal mid-calibration: nothing runs after it");
    end

    // ==== cal during a conversion: ignored ====
    vin = 0.75;
    @(negedge clk) begin start = 1'b1; test_mode = 1'b0; end
    @(posedge clk); #1 start = 1'b0;
    nd = 0; nclk = 0; nin = 0;
    while (busy && nclk < 1000) begin
      if (sel_in) nin++;
      if (nclk == 200) begin
        @(negedge clk) cal = 1'b1;
        @(posedge clk); #1 cal = 1'b0;
      end else begin
        @(posedge clk); #1;
      end
      nclk++;
      if (done) nd++;
    end
    idle(5);
    check(nd == 1 && nin == 128 && !busy && code_trim == trim_expect(count),
          $sformatf("cal mid-conversion: done %0d, %0d clocks on vin (want 1, 128), busy %0b after, code_trim %0d (want %0d)", nd, nin, busy, code_trim, trim_expect(count)));

    // ==== cal and start together in IDLE: start wins; a cal still high then calibrates ====
    begin
      int s_before, sum1, nd8, cmn, cmx, nck, nvn;
      bit er;
      s_before = trim_s_tb;
      vin = 0.25;
      @(negedge clk) begin start = 1'b1; cal = 1'b1; test_mode = 1'b0; end
      @(posedge clk); #1 begin start = 1'b0; cal = 1'b0; end
      nd = 0; nclk = 0; nin = 0;
      while (busy && nclk < 1000) begin if (sel_in) nin++; if (done) nd++; @(posedge clk); #1; nclk++; end
      idle(5);
      check(nd == 1 && nin == 128 && !busy && trim_s_tb == s_before && code_trim == trim_expect(count),
            $sformatf("cal and start together: done %0d, %0d clocks on vin (want 1, 128: a conversion), busy %0b after", nd, nin, busy));
      // cal held high through a conversion: the conversion, one IDLE clock, then a calibration
      @(negedge clk) begin start = 1'b1; cal = 1'b1; end
      @(posedge clk); #1 start = 1'b0;
      nd = 0; nclk = 0; nin = 0;
      while (busy && nclk < 1000) begin if (sel_in) nin++; if (done) nd++; @(posedge clk); #1; nclk++; end
      check(nd == 1 && nin == 128, $sformatf("cal held, start pulsed: the conversion first (done %0d, %0d clocks on vin)", nd, nin));
      nclk = 0;
      while (!busy && nclk < 5) begin @(posedge clk); #1; nclk++; end
      cal = 1'b0;
      check(busy && nclk == 1, $sformatf("cal held: the calibration starts after %0d IDLE clocks (want 1)", nclk));
      watch_cal("cal held after a conversion", -1, 0.0, 0, -1, nd8, sum1, cmn, cmx, nck, er, nvn);
      check(nd8 == 8 && !er && nvn == 0 && trim_s_tb == sum1,
            $sformatf("cal held after a conversion: %0d done pulses, error %0b, %0d clocks on vin", nd8, er, nvn));
      idle(3);
    end

    // ==== errors during a calibration: abandoned, error raised, the trim register kept ====
    begin
      int s_kept, sum1, nd8, cmn, cmx, nck, nvn;
      bit er;
      s_kept = trim_s_tb;
      vos = 1e-3; vcmp = 1e-3;
      // comparator stuck high from the 3rd conversion: PRE_RD times out
      calibrate("PRE_RD timeout in a calibration", 2, 1e-3, 2, -1, nd8, sum1, cmn, cmx, nck, er, nvn);
      check(nd8 == 2 && er && !busy && trim_s_tb == s_kept && code_trim == trim_expect(count),
            $sformatf("PRE_RD timeout in a calibration: %0d done pulses (want 2), error %0b, busy %0b, code_trim %0d (want %0d, S %0d kept)",
                      nd8, er, busy, code_trim, trim_expect(count), s_kept));
      stuck = 0;
      idle(3);
      check(error, "PRE_RD timeout in a calibration: error held");
      // comparator stuck low in the 1st conversion: PRE_RD too short
      calibrate("PRE_RD too short in a calibration", 0, 1e-3, 1, -1, nd8, sum1, cmn, cmx, nck, er, nvn);
      check(nd8 == 0 && er && !busy && trim_s_tb == s_kept && code_trim == trim_expect(count),
            $sformatf("PRE_RD too short in a calibration: %0d done pulses (want 0), error %0b, code_trim %0d (want %0d)",
                      nd8, er, code_trim, trim_expect(count)));
      stuck = 0;
      // the next start clears error; the conversion uses the kept S
      convert(0.75, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
      check_result($sformatf("after an abandoned calibration (S %0d kept), vin 0.750 V", s_kept), 0.75, 1'b0, c, cnt, ovr, nd, e, n2);
      // a count past 320 in the 5th conversion: vos (and vcmp) 40 mV, model N2 about 327
      vos = 1e-3; vcmp = 1e-3;
      calibrate("overrange in a calibration", 4, 40e-3, 0, -1, nd8, sum1, cmn, cmx, nck, er, nvn);
      check(nd8 == 5 && er && !busy && count == 321 && overrange && code == 0 && trim_s_tb == s_kept && code_trim == trim_expect(321),
            $sformatf("overrange in a calibration: %0d done pulses (want 5), error %0b, count %0d, overrange %0b, code_trim %0d (want %0d, S %0d kept)",
                      nd8, er, count, overrange, code_trim, trim_expect(321), s_kept));
      vos = 0.0; vcmp = 0.0;
      convert(0.5, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
      check_result("after an overranging calibration, vin 0.500 V", 0.5, 1'b0, c, cnt, ovr, nd, e, n2);
      // a good calibration clears the error and replaces S
      good_cal("calibration after the errors, vos 0", 0.0, sum1);
      check(!error, "a good calibration clears error");
    end

    // ==== rst_n during a calibration: back to the reset state, trim cleared ====
    vos = 2e-3; vcmp = 2e-3;
    @(negedge clk) cal = 1'b1;
    @(posedge clk); #1 cal = 1'b0;
    idle(1500);                    // in the 3rd conversion
    #300 rst_n = 1'b0;
    #1;
    check(at_reset_values(), $sformatf("rst_n mid-calibration: outputs %b at once (want the reset state, code_trim 0)", outs));
    trim_ok_tb = 1'b0;
    #1000 rst_n = 1'b1;
    idle(5);
    check(!busy && code_trim == 0 && count == 0, "rst_n mid-calibration: idle, no result, code_trim 0");
    convert(0.25, 1'b0, c, cnt, ovr, nd, e, p, n2, nclk);
    check_result("after rst_n mid-calibration (trim cleared), vin 0.250 V", 0.25, 1'b0, c, cnt, ovr, nd, e, n2);
    check(code_trim == code, $sformatf("after rst_n mid-calibration: code_trim %0d = code %0d", code_trim, code));
    vos = 0.0; vcmp = 0.0;

    check(xevents == 0, $sformatf("whole run: %0d events with an unknown output", xevents));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
