// Rapdual's conversion control: the dual-slope sequence, its test mode and the zero calibration.

`timescale 1ns / 1ps

module rapdual_ctrl (
    input  logic       clk,
    input  logic       rst_n,      // asynchronous reset, active low; clears the trim too
    input  logic       start,      // sampled on a rising clock edge in IDLE
    input  logic       test_mode,  // sampled with start: RUN_UP on vss, for the raw zero count
    input  logic       cal,        // sampled in IDLE as start is (start wins): 8 test-mode conversions
    input  logic       cmp,        // comparator: 1 while out > vcm
    output logic       sel_in,     // rfar = vin
    output logic       sel_gnd,    // rfar = vss
    output logic       sel_ref,    // rfar = vrefp
    output logic       rst_int,    // integrator reset switch closed
    output logic [7:0] code,       // clamp(288 - N2, 0, 255)
    output logic [7:0] code_trim,  // code with the zero trim (rtl/rapdual_trim.sv); = code until a calibration
    output logic [8:0] count,      // N2, the run-down's clocks, 1..321 (321: cut)
    output logic       done,       // high for the DONE clock of a valid conversion
    output logic       busy,       // high from START to DONE, and through a whole calibration
    output logic       overrange,  // N2 > 320: the run-down was cut
    output logic       error       // PRE_RD too short or timed out, or a calibration ended; held until the next start or cal
);

  // Sequence lengths, in clocks.
  localparam int unsigned N_START   = 1;
  localparam int unsigned N_RESET   = 2;
  localparam int unsigned N_GND     = 24;
  localparam int unsigned P_MIN     = 24;   // a real PRE_RD is at least ~40 at any corner
  localparam int unsigned P_TIMEOUT = 73;   // a PRE_RD reaching 73 clocks is an error
  localparam int unsigned N_RUNUP   = 128;
  localparam int unsigned N2_OVER   = 320;  // counts past 320 flag overrange
  localparam int unsigned N2_MAX    = 321;  // run-down cut
  localparam int unsigned N2_ZERO   = 288;  // N2 at vin = 0
  localparam int unsigned N_CAL     = 8;    // test-mode conversions a calibration averages

  // The sequence (rfar: the multiplexer's selected input):
  //   phase      clocks            rfar              rst_int   leaves when
  //   IDLE       until start, cal  vss               1         start (or cal) sampled high
  //   START      1                 vss               0
  //   RESET      2                 vss               1         cint discharged, out = vg = vcm + Vos
  //   GND_INT    24                vss               0         out rises 24*vcm/RC
  //   PRE_RD     to trip, 24..72   vrefp             0         trip before 24 or none by 73: error, to IDLE
  //   RUN_UP     128               vin (test: vss)   0
  //   RUN_DOWN   N2 to trip, <=321 vrefp             0         N2 = clocks until cmp sampled 0, cut at 321
  //   DONE       1                 vss               1         count = N2, code = clamp(288 - N2, 0, 255), done
  //   CAL        8 x START..DONE   as test mode                cal in IDLE: DONE goes to START 7 times, busy held;
  //                                                            S = sum of the 8 counts, code_trim from it;
  //                                                            an error or a count past 320 (a part far outside
  //                                                            the offset the trim is for) ends it with error
  //                                                            and keeps the last S; start wins over cal in IDLE
  typedef enum logic [2:0] {
    IDLE     = 3'd0,
    START    = 3'd1,
    RESET    = 3'd2,
    GND_INT  = 3'd3,
    PRE_RD   = 3'd4,
    RUN_UP   = 3'd5,
    RUN_DOWN = 3'd6,
    DONE     = 3'd7
  } state_t;

  state_t     state, state_n;
  logic [8:0] cnt, cnt_n;        // clocks spent in the present phase (1 after its first edge)
  logic       err_n;             // a PRE_RD error exit on this edge
  logic       tmode, tmode_n;    // test mode of the present conversion
  logic [8:0] count_n;
  logic       rd_end;            // RUN_DOWN ends on this edge (trip or cut)

  // The trim's registers, on the gated clock gclk: they change only on the edge that starts a
  // calibration, ends one of its conversions, or abandons it
  logic        cal_on;           // a calibration is running
  logic [2:0]  ncal;             // its conversions done so far, 0..7
  logic [11:0] acc;              // sum of their counts (8 x 321 < 4096)
  logic [11:0] trim_s;           // S, the sum of the last completed calibration
  logic        trim_ok;          // a calibration has completed since rst_n
  logic        cal_go, cal_step, cal_last, cal_stop, cal_en;
  logic [11:0] acc_sum;
  logic [7:0]  trimmed;

  // code = clamp(288 - N2, 0, 255), N2 = 1 ... 321; count = 0 (after rst_n, no result yet)
  // gives code 0
  function automatic logic [7:0] clamp_code(input logic [8:0] n2);
    if (n2 == 9'd0 || n2 >= N2_ZERO) return 8'd0;
    else if (n2 <= N2_ZERO - 255) return 8'd255;
    else return 8'(N2_ZERO - n2);
  endfunction

  // code and overrange are decoded from the count register, not held in flip-flops of their
  // own: they change only when count does, and nine fewer clocked flip-flops take the routed
  // logic from 2.99 to 2.54 uW at tt (note "Logic power: the clock tree over the budget")
  assign code      = clamp_code(count);
  assign overrange = (count > N2_OVER);

  // code_trim likewise, from count and S; before a calibration it is code, with no result 0
  rapdual_trim trim (.sum(trim_s), .n2(count), .code_trim(trimmed));
  assign code_trim = !trim_ok ? code : (count == 9'd0 ? 8'd0 : trimmed);

  // Next state. `cnt + 1` is the number of clocks the phase will have lasted after this edge.
  always_comb begin
    state_n = state;
    cnt_n   = cnt + 9'd1;
    err_n   = 1'b0;
    tmode_n = tmode;
    count_n = count;
    rd_end  = 1'b0;
    case (state)
      IDLE: begin
        cnt_n = '0;
        if (start) begin
          state_n = START;
          tmode_n = test_mode;
        end else if (cal) begin
          state_n = START;
          tmode_n = 1'b1;
        end
      end
      START:   if (cnt + 1 >= N_START) begin state_n = RESET;   cnt_n = '0; end
      RESET:   if (cnt + 1 >= N_RESET) begin state_n = GND_INT; cnt_n = '0; end
      GND_INT: if (cnt + 1 >= N_GND)   begin state_n = PRE_RD;  cnt_n = '0; end
      PRE_RD: begin
        if (!cmp) begin
          // trip sampled after cnt + 1 clocks of PRE_RD
          if (cnt + 1 < P_MIN || cnt + 1 >= P_TIMEOUT) begin
            state_n = IDLE;  err_n = 1'b1;
          end else begin
            state_n = RUN_UP;
          end
          cnt_n = '0;
        end else if (cnt + 1 >= P_TIMEOUT) begin
          state_n = IDLE;  err_n = 1'b1;  cnt_n = '0;     // no trip by 73: timeout
        end
      end
      RUN_UP:  if (cnt + 1 >= N_RUNUP) begin state_n = RUN_DOWN; cnt_n = '0; end
      RUN_DOWN: begin
        if (!cmp || cnt + 1 >= N2_MAX) begin
          count_n = cnt + 9'd1;            // N2 = cnt + 1, cut at 321
          state_n = DONE;
          cnt_n   = '0;
          rd_end  = 1'b1;
        end
      end
      // a running calibration goes on to its next conversion without IDLE (busy stays high)
      DONE: begin
        if (cal_on) state_n = START;
        else        state_n = IDLE;
        cnt_n = '0;
      end
      default: begin state_n = IDLE; cnt_n = '0; end
    endcase
  end

  // Calibration events on this edge
  always_comb begin
    cal_go   = (state == IDLE) && !start && cal;
    cal_step = cal_on && rd_end && (count_n <= N2_OVER);          // a good count: into the sum
    cal_last = cal_step && (ncal == 3'(N_CAL - 1));
    cal_stop = cal_on && (err_n || (rd_end && count_n > N2_OVER)); // abandoned: S kept
    acc_sum  = acc + {3'b000, count_n};
    cal_en   = cal_go || cal_step || cal_stop;
  end

  // Clock gate: the kit's integrated clock gate (a latch open while clk is low, then an AND),
  // so gclk has no glitch, and timing checks cal_en against the rising edge (cmp arrives
  // 100 ns into the low phase). The 29 trim flip-flops see a clock edge only when cal_en is
  // high (10 edges a calibration), not at 1 MHz.
  logic gclk;
  sky130_fd_sc_hd__dlclkp_1 trim_gate (.CLK(clk), .GATE(cal_en), .GCLK(gclk));

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      cal_on  <= 1'b0;
      ncal    <= '0;
      acc     <= '0;
      trim_s  <= '0;
      trim_ok <= 1'b0;
    end else begin
      if (cal_go) begin
        cal_on <= 1'b1;
        ncal   <= '0;
        acc    <= '0;
      end else if (cal_stop) begin
        cal_on <= 1'b0;
      end else if (cal_step) begin
        ncal <= ncal + 3'd1;
        acc  <= acc_sum;
        if (cal_last) begin
          cal_on  <= 1'b0;
          trim_s  <= acc_sum;
          trim_ok <= 1'b1;
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      cnt       <= '0;
      tmode     <= 1'b0;
      count     <= '0;
      error     <= 1'b0;
      done      <= 1'b0;
      busy      <= 1'b0;
      sel_in    <= 1'b0;
      sel_gnd   <= 1'b1;
      sel_ref   <= 1'b0;
      rst_int   <= 1'b1;
    end else begin
      state     <= state_n;
      cnt       <= cnt_n;
      tmode     <= tmode_n;
      count     <= count_n;
      // On an error no new result is given (count keeps the last one), error stays high until
      // the next start or cal, and the sequence returns to IDLE. An overrange count in a
      // calibration is given with done, and error rises with it.
      if (state == IDLE && (start || cal)) error <= 1'b0;
      else if (err_n || cal_stop)          error <= 1'b1;
      // outputs registered from the next state; in test mode RUN_UP integrates vss
      done    <= (state_n == DONE);
      busy    <= (state_n != IDLE);
      sel_in  <= (state_n == RUN_UP) && !tmode_n;
      sel_ref <= (state_n == PRE_RD) || (state_n == RUN_DOWN);
      sel_gnd <= !(((state_n == RUN_UP) && !tmode_n) || (state_n == PRE_RD) || (state_n == RUN_DOWN));
      rst_int <= (state_n == IDLE) || (state_n == RESET) || (state_n == DONE);
    end
  end

endmodule
