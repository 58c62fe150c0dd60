* convert: one Rapdual conversion at {vin}, transistors, logic in d_cosim (Icarus).
* Prints code, n2, pre_rd, code_err_lsb, conv_us, power_uw (the specification's rows
* convert_075, convert_025, conversion_time, power), out_peak_v, the integrator's highest
* output from the start sample to the result (the run-up's peak at zero input), and the
* logic's count (N2 as the logic read it, 9 bits) and overrange flag. With {tm} = 1 the
* conversion runs in test mode: the run-up integrates vss whatever vin is, and count is the
* raw zero-input count, ideally 288. With {pre_only} = 1 the run stops once PRE_RD can have
* ended (its 73-clock timeout) and prints pre_rd alone: the mismatch samples of PRE_RD's
* length need no more, and a whole conversion at zero input costs about four times as long.
* For the model bench's finer checks it prints cmpin_pre_a, cmpin_pre_b, cmpin_dn_a, cmpin_dn_b
* (the comparator's input outf at the falling edge a clock before each trip's deciding edge and
* at it, V) and vx_runup (out - vg at the edge that ends RUN_UP, V).
* Writes convert_wave.txt (time, out, vg, cmp, sel_in, sel_ref, rst_int), interpolated every
* 0.5 us half-way between clock edges, for the datasheet's plot of a conversion.
*
* Sources as on a board: vin through 10 kOhm (the largest source impedance the converter
* takes), the clock through 1 kOhm with 3 ns edges (a driver, not an ideal step).
*
* The conversion control runs in Icarus through rtl/rapdual_cosim.sv (one input vector
* din = {clk, rst_n, start, test_mode, cal, cmp}; the outputs {sel_in, sel_gnd, sel_ref,
* rst_int, code[7:0], code_trim[7:0], count[8:0], done, busy, overrange, error} in two ports
* of at most 32 bits, listed here as one vector);
* `make` builds build/rapdual_cosim before sign-off. cal is tied low: no calibration runs,
* so code_trim equals code here.
* d_cosim maps the first node of each list to the vector's most significant bit.
*
* Timing: clk rises at k us and falls at k + 0.5 us (the comparator decides on the falling
* edge, the logic samples on the rising edge). rst_n rises at 2.2 us; start is high from
* 10.2 to 11.2 us and is sampled at 11 us: the conversion runs from 11 us. test_mode is held
* at {tm} throughout (the logic samples it with start).
* The integrating capacitor starts charged (out at 1.7 V, vg at vcm): the IDLE state after
* rst_n must hold it in reset, or PRE_RD times out.

.param vin = 0.75
* test mode: 0 converts vin, 1 ties the integrator's input to vss for the run-up
.param tm = 0
* 0: the whole conversion; 1: up to the end of PRE_RD, pre_rd printed alone
.param pre_only = 0
* end of the run: 11 us + START..RUN_UP (1+2+24+73+128) + N2 (288 - 256 vin, cut 321,
* at least 1: an input above vcm trips at the first run-down sample; 288 in test mode) +
* DONE + 6 us of margin
* (computed in .control from the sources' values: a .param is not a control vector)

.include $ROOT/netlist/rapdual.spice
.include $ROOT/netlist/core.spice
.include $ROOT/netlist/rint_tc.spice

vdd  vdd  0 {vdd}
vss  vss  0 0
vvin vins 0 {vin}
rvin vins vin 10k
vref vrefp 0 {vrefp}
vvcm vcm  0 {vcm}

vclk clks 0 pulse(0 {vdd} 0 3n 3n 0.497u 1u)
rclk clks clk 1k
vrn  rstn 0 pwl(0 0 2.2u 0 2.202u {vdd})
vst  st   0 pwl(0 0 10.2u 0 10.202u {vdd} 11.2u {vdd} 11.202u 0)
vtm  tms  0 {tm*vdd}
* pre_only's value, read in .control (a .param is not a control vector)
vpre pres 0 {pre_only}
vcal cals 0 0

xdut vdd vss vin vrefp vcm clk sel_in sel_gnd sel_ref rst_int cmp rapdual

* logic in Icarus: analog to digital at mid supply, digital back to 0/vdd
aadc [clk rstn st tms cals cmp] [dclk drst dst dtm dcal dcmp] abr
.model abr adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n)
adut [dclk drst dst dtm dcal dcmp] [dsel_in dsel_gnd dsel_ref drst_int dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+ dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 ddone dbusy dovr derr] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rapdual_cosim"]
adac [dsel_in dsel_gnd dsel_ref drst_int dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+ dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 ddone dbusy dovr derr]
+ [sel_in sel_gnd sel_ref rst_int c7 c6 c5 c4 c3 c2 c1 c0
+ ct7 ct6 ct5 ct4 ct3 ct2 ct1 ct0 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0 done busy ovr err] dbr
.model dbr dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

.ic v(xdut.out)=1.7 v(xdut.vg)={vcm}

.save v(done) v(err) v(sel_ref) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vdd)
.save v(xdut.out) v(xdut.vg) v(cmp) v(rst_int) v(sel_in) v(clk)
.save v(cn8) v(cn7) v(cn6) v(cn5) v(cn4) v(cn3) v(cn2) v(cn1) v(cn0) v(ovr)
.save v(ct7) v(ct6) v(ct5) v(ct4) v(ct3) v(ct2) v(ct1) v(ct0)
* the comparator's input, for the model bench's finer checks (model/bench.py)
.save v(xdut.xcore.outf)

.control
set num_threads=1
* gear with a strict truncation-error bound: the default (trtol = 7) integrates the
* comparator's sub-ns regeneration wrongly at ss_cold (note "Comparator: wrong decisions in cmp_tran")
option method=gear trtol=1
let vin_v = @vvin[dc]
let vdd_v = @vdd[dc]
let tm_v = @vtm[dc]/vdd_v
let vin_run = vin_v*(tm_v lt 0.5)
let pre_only_v = @vpre[dc]
let tstop = 11u + 228u + 1u*max(9, min(329, 296 - 256*vin_run)) + 8u
* PRE_RD ends by its timeout, 11 us + (1 + 2 + 24 + 73) clocks; 4 us of margin
if pre_only_v gt 0.5
  let tstop = 11u + 100u + 4u
end
tran 20n $&tstop 0 50n
* PRE_RD and RUN_DOWN are the two intervals with sel_ref high
meas tran tp_on when v(sel_ref)=0.9 rise=1
meas tran tp_off when v(sel_ref)=0.9 fall=1
if pre_only_v gt 0.5
  let pre_rd = floor((tp_off - tp_on)/1u + 0.5)
  print pre_rd
else
* the result: done rises on the clock edge that ends RUN_DOWN; code is read half a clock later
meas tran tdone when v(done)=0.9 rise=1
meas tran tdfall when v(done)=0.9 fall=1
let tread = tdone + 0.5u
meas tran vc7 find v(c7) at=$&tread
meas tran vc6 find v(c6) at=$&tread
meas tran vc5 find v(c5) at=$&tread
meas tran vc4 find v(c4) at=$&tread
meas tran vc3 find v(c3) at=$&tread
meas tran vc2 find v(c2) at=$&tread
meas tran vc1 find v(c1) at=$&tread
meas tran vc0 find v(c0) at=$&tread
meas tran vct7 find v(ct7) at=$&tread
meas tran vct6 find v(ct6) at=$&tread
meas tran vct5 find v(ct5) at=$&tread
meas tran vct4 find v(ct4) at=$&tread
meas tran vct3 find v(ct3) at=$&tread
meas tran vct2 find v(ct2) at=$&tread
meas tran vct1 find v(ct1) at=$&tread
meas tran vct0 find v(ct0) at=$&tread
meas tran verr find v(err) at=$&tread
meas tran vcn8 find v(cn8) at=$&tread
meas tran vcn7 find v(cn7) at=$&tread
meas tran vcn6 find v(cn6) at=$&tread
meas tran vcn5 find v(cn5) at=$&tread
meas tran vcn4 find v(cn4) at=$&tread
meas tran vcn3 find v(cn3) at=$&tread
meas tran vcn2 find v(cn2) at=$&tread
meas tran vcn1 find v(cn1) at=$&tread
meas tran vcn0 find v(cn0) at=$&tread
meas tran vovr find v(ovr) at=$&tread
meas tran tr_on when v(sel_ref)=0.9 rise=2
meas tran tr_off when v(sel_ref)=0.9 fall=2
* the model bench's finer checks (model/bench.py): the comparator's input outf at the two
* falling edges around each trip (the deciding edge, half a clock before the rising edge that
* ends the phase, and the one a clock before it), and out - vg at the rising edge that ends
* RUN_UP (RUN_DOWN's first). A measure that fails keeps the value set before it, -99: such
* figures are not printed.
let te_pb = (floor(tp_off/1u) - 0.5)*1u
let te_pa = te_pb - 1u
let te_db = (floor(tr_off/1u) - 0.5)*1u
let te_da = te_db - 1u
let te_up = floor(tr_on/1u)*1u
let m_fpa = -99
let m_fpb = -99
let m_fda = -99
let m_fdb = -99
let m_oup = -99
let m_gup = -99
meas tran m_fpa find v(xdut.xcore.outf) at=$&te_pa
meas tran m_fpb find v(xdut.xcore.outf) at=$&te_pb
meas tran m_fda find v(xdut.xcore.outf) at=$&te_da
meas tran m_fdb find v(xdut.xcore.outf) at=$&te_db
meas tran m_oup find v(xdut.out) at=$&te_up
meas tran m_gup find v(xdut.vg) at=$&te_up
* supply power over the conversion, from the start sample to the end of DONE
meas tran iavg avg i(vdd) from=11u to=$&tdfall
* the integrator's peak from the start sample (out starts charged at 1.7 V in IDLE's reset,
* which has discharged it by then) to the result
meas tran opk max v(xdut.out) from=12u to=$&tdfall
let bit = (vc7 gt 0.9)*128 + (vc6 gt 0.9)*64 + (vc5 gt 0.9)*32 + (vc4 gt 0.9)*16
let code_v = bit + (vc3 gt 0.9)*8 + (vc2 gt 0.9)*4 + (vc1 gt 0.9)*2 + (vc0 gt 0.9)
let tbit = (vct7 gt 0.9)*128 + (vct6 gt 0.9)*64 + (vct5 gt 0.9)*32 + (vct4 gt 0.9)*16
let code_trim_v = tbit + (vct3 gt 0.9)*8 + (vct2 gt 0.9)*4 + (vct1 gt 0.9)*2 + (vct0 gt 0.9)
let nbit = (vcn8 gt 0.9)*256 + (vcn7 gt 0.9)*128 + (vcn6 gt 0.9)*64 + (vcn5 gt 0.9)*32 + (vcn4 gt 0.9)*16
let count_v = nbit + (vcn3 gt 0.9)*8 + (vcn2 gt 0.9)*4 + (vcn1 gt 0.9)*2 + (vcn0 gt 0.9)
let n2_v = floor((tr_off - tr_on)/1u + 0.5)
let pre_v = floor((tp_off - tp_on)/1u + 0.5)
let conv_v = (tdfall - 11u)/1u
let pw = -iavg*vdd_v*1e6
if verr gt 0.9
  echo "convert: the logic flagged an error; no code"
else
  let code = code_v
  let code_trim = code_trim_v
  let code_err_lsb = code_v - 256*vin_v
  let count = count_v
  let overrange = (vovr gt 0.9)
  print code code_trim code_err_lsb count overrange
end
let n2 = n2_v
let pre_rd = pre_v
let conv_us = conv_v
let power_uw = pw
let out_peak_v = opk
print n2 pre_rd conv_us power_uw out_peak_v
let m_ok = (m_fpa gt -98)*(m_fpb gt -98)*(m_fda gt -98)*(m_fdb gt -98)*(m_oup gt -98)*(m_gup gt -98)
if m_ok gt 0.5
  let cmpin_pre_a = m_fpa
  let cmpin_pre_b = m_fpb
  let cmpin_dn_a = m_fda
  let cmpin_dn_b = m_fdb
  let vx_runup = m_oup - m_gup
  print cmpin_pre_a cmpin_pre_b cmpin_dn_a cmpin_dn_b vx_runup
else
  echo "convert: a measure of the model bench's finer checks did not complete; not printed"
end
* the conversion for the datasheet: every 0.5 us, half-way between clock edges, from 0 to
* tstop (digital lines at their settled levels), about 1100 rows
set tplot = $curplot
let nwave = floor(tstop/0.5u)
let twave = vector(nwave)*0.5u + 0.25u
setplot new
let time = {$tplot}.twave
setscale time
let out = interpolate({$tplot}.v(xdut.out))
let vg = interpolate({$tplot}.v(xdut.vg))
let cmp = interpolate({$tplot}.v(cmp))
let sel_in = interpolate({$tplot}.v(sel_in))
let sel_ref = interpolate({$tplot}.v(sel_ref))
let rst_int = interpolate({$tplot}.v(rst_int))
set wr_singlescale
set wr_vecnames
wrdata convert_wave.txt out vg cmp sel_in sel_ref rst_int
setplot $tplot
end
.endc
.end
