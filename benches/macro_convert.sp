* macro_convert: one conversion at {vin} on the drawn macro (rapdual_macro, extracted whole),
* logic in d_cosim (Icarus). Prints code, code_err_lsb (code - 256 vin), n2, pre_rd, conv_us.
* Sources and timing as in benches/convert.sp: vin through 10 kOhm, the clock through 1 kOhm
* with 3 ns edges, rst_n at 2.2 us, start sampled at 11 us; cal and test_mode low. The
* macro's rint is the extraction's (at 27 C the body's lost coefficient moves R by 0.5 %).
* d_cosim's vectors: rtl/rapdual_cosim.sv (one input vector, outputs in two ports).

.param vin = 0.75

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
vlo  lo   0 0

xdut vdd vss vin vrefp vcm clk sel_in sel_gnd sel_ref rst_int cmp rapdual_macro

aadc [clk rstn st lo lo cmp] [dclk drst dst dtm dcal dcmp] abr
.model abr adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n)
adut [dclk drst dst dtm dcal dcmp] [dsel_in dsel_gnd dsel_ref drst_int dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+ dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 ddone dbusy dovr derr] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rapdual_cosim"]
adac [dsel_in dsel_gnd dsel_ref drst_int dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone derr]
+ [sel_in sel_gnd sel_ref rst_int c7 c6 c5 c4 c3 c2 c1 c0 done err] dbr
.model dbr dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* out starts charged, vg at vcm: IDLE's reset must discharge cint before the start
.ic v(xdut.out)=1.7 v(xdut.vg)={vcm}

.save v(done) v(err) v(sel_ref) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vdd)

.control
set num_threads=1
* gear with a strict truncation-error bound, as in convert (the comparator's regeneration)
option method=gear trtol=1
let vin_v = @vvin[dc]
let tstop = 11u + 228u + 1u*max(9, min(329, 296 - 256*vin_v)) + 8u
tran 20n $&tstop 0 50n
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
meas tran verr find v(err) at=$&tread
meas tran tp_on when v(sel_ref)=0.9 rise=1
meas tran tp_off when v(sel_ref)=0.9 fall=1
meas tran tr_on when v(sel_ref)=0.9 rise=2
meas tran tr_off when v(sel_ref)=0.9 fall=2
meas tran iavg avg i(vdd) from=11u to=$&tdfall
let bit = (vc7 gt 0.9)*128 + (vc6 gt 0.9)*64 + (vc5 gt 0.9)*32 + (vc4 gt 0.9)*16
let code_v = bit + (vc3 gt 0.9)*8 + (vc2 gt 0.9)*4 + (vc1 gt 0.9)*2 + (vc0 gt 0.9)
if verr gt 0.9
  echo "macro_convert: the logic flagged an error; no code"
else
  let code = code_v
  let code_err_lsb = code_v - 256*vin_v
  print code code_err_lsb
end
let n2 = floor((tr_off - tr_on)/1u + 0.5)
let pre_rd = floor((tp_off - tp_on)/1u + 0.5)
let conv_us = (tdfall - 11u)/1u
let power_uw = -iavg*@vdd[dc]*1e6
print n2 pre_rd conv_us power_uw
.endc
.end
