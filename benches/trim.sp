* trim: Rapdual's zero trim on transistors, logic in d_cosim (Icarus): a calibration, then two
* conversions read on code and code_trim.
* rst_n rises at 2.2 us; cal is high from 10.2 to 11.2 us and sampled at 11 us: the calibration
* (8 test-mode conversions under one busy, at most 8 x 548 clocks) ends by 4395 us. start is
* sampled at 4400 us (vin = {vin1}) and at 4980 us (vin = {vin2}, switched at 4976 us, after
* the first conversion's longest end at 4950 us).
* Prints:
*   vg_vos_mv      vg - vcm in IDLE with the integrator in reset (9..10.8 us): this sample's
*                  op-amp offset as the converter holds it (systematic + mismatch; 1 uV steps,
*                  as meas stores 7 digits)
*   cal_n0         mean of the 8 calibration counts, each read at its done
*   cal_count_min, cal_count_max, cal_us (busy time of the calibration)
*   code_1, code_trim_1, count_1, code_2, code_trim_2, count_2 (each read half a clock after
*   its done), and code_err_1, trim_err_1, code_err_2, trim_err_2 (code - 256 vin)
* A flagged error prints no codes for that step and says so (a calibration error, none at all).
* With {scan} = 1 the run stops at 11 us and prints vg_vos_mv alone (the search for a sample
* with a large offset: same netlist, so the same mismatch draw as a full run of that seed).
*
* Sources as in convert: vin through 10 kOhm, the clock through 1 kOhm with 3 ns edges.
* The conversion control runs in Icarus through rtl/rapdual_cosim.sv (din = {clk, rst_n, start,
* test_mode, cal, cmp}; outputs {sel_in, sel_gnd, sel_ref, rst_int, code[7:0], code_trim[7:0],
* count[8:0], done, busy, overrange, error} in two ports of at most 32 bits, listed as one);
* d_cosim maps the first node of each list to the most significant bit. test_mode is held
* low: the calibration sets it by itself.

.param vin1 = 0.25
.param vin2 = 0.75
.param scan = 0

.include $ROOT/netlist/rapdual.spice
.include $ROOT/netlist/core.spice
.include $ROOT/netlist/rint_tc.spice

vdd  vdd  0 {vdd}
vss  vss  0 0
vvin vins 0 pwl(0 {vin1} 4976u {vin1} 4976.002u {vin2})
rvin vins vin 10k
vref vrefp 0 {vrefp}
vvcm vcm  0 {vcm}

vclk clks 0 pulse(0 {vdd} 0 3n 3n 0.497u 1u)
rclk clks clk 1k
vrn  rstn 0 pwl(0 0 2.2u 0 2.202u {vdd})
vcal cals 0 pwl(0 0 10.2u 0 10.202u {vdd} 11.2u {vdd} 11.202u 0)
vst  st   0 pwl(0 0 4399.2u 0 4399.202u {vdd} 4400.2u {vdd} 4400.202u 0
+ 4979.2u 0 4979.202u {vdd} 4980.2u {vdd} 4980.202u 0)
vtm  tms  0 0
* the parameters as DC values the control section reads (a .param is not a control vector);
* these nodes drive nothing
vp1  pv1  0 {vin1}
vp2  pv2  0 {vin2}
vpsc psc  0 {scan}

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

.save v(done) v(busy) v(err) v(xdut.vg)
.save v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.save v(ct7) v(ct6) v(ct5) v(ct4) v(ct3) v(ct2) v(ct1) v(ct0)
.save v(cn8) v(cn7) v(cn6) v(cn5) v(cn4) v(cn3) v(cn2) v(cn1) v(cn0)

.control
set num_threads=1
* as convert: gear with a strict truncation-error bound for the comparator's regeneration
option method=gear trtol=1
let vcm_v = @vvcm[dc]
let vin1_v = @vp1[dc]
let vin2_v = @vp2[dc]
let scan_v = @vpsc[dc]
* a failed `meas ... when` keeps its old value: each is preset to -1 and checked
if scan_v gt 0.5
  tran 20n 11u 0 50n
  meas tran vgavg avg v(xdut.vg) from=9u to=10.8u
  let vg_vos_mv = (vgavg - vcm_v)*1e3
  print vg_vos_mv
else
* the second conversion's end: 4980 us + START..RUN_UP (1+2+24+73+128) + N2 (288 - 256 vin2,
* cut 321, at least 1) + DONE + 6 us of margin
  let tstop = 4980u + 228u + 1u*max(9, min(329, 296 - 256*vin2_v)) + 8u
  tran 20n $&tstop 0 50n
* the run's time, for the record (a line of words, not a figure)
  rusage time
  meas tran vgavg avg v(xdut.vg) from=9u to=10.8u
  let vg_vos_mv = (vgavg - vcm_v)*1e3
  print vg_vos_mv
* ---- the calibration: ended (busy low) without error by 4399 us, so all 8 conversions ran ----
  let ok = 1
  meas tran vbusy_c find v(busy) at=4399u
  meas tran verr_c find v(err) at=4399u
  if vbusy_c gt 0.9
    echo "trim: the calibration had not ended by 4399 us; no codes"
    let ok = 0
  end
  if verr_c gt 0.9
    echo "trim: the calibration flagged an error; no codes"
    let ok = 0
  end
  if ok gt 0.5
    let tcal_on = -1
    let tcal_off = -1
    meas tran tcal_on when v(busy)=0.9 rise=1
    meas tran tcal_off when v(busy)=0.9 fall=1
    if tcal_on lt 0 or tcal_off lt tcal_on
      echo "trim: no busy interval for the calibration; no codes"
      let ok = 0
    end
  end
  if ok gt 0.5
    let cal_us = (tcal_off - tcal_on)/1u
* its 8 counts, each half a clock after its done (done rises on the edge that ends RUN_DOWN)
    let k = 1
    let csum = 0
    let cal_count_min = 999
    let cal_count_max = 0
    while k le 8
      let tdk = -1
      meas tran tdk when v(done)=0.9 rise=$&k
      if tdk lt 0
        echo "trim: no done pulse $&k in the calibration; no codes"
        let ok = 0
        break
      end
      let tk = tdk + 0.5u
* each bit preset to -1: a failed find would otherwise keep the last conversion's bit
      let b8 = -1
      let b7 = -1
      let b6 = -1
      let b5 = -1
      let b4 = -1
      let b3 = -1
      let b2 = -1
      let b1 = -1
      let b0 = -1
      meas tran b8 find v(cn8) at=$&tk
      meas tran b7 find v(cn7) at=$&tk
      meas tran b6 find v(cn6) at=$&tk
      meas tran b5 find v(cn5) at=$&tk
      meas tran b4 find v(cn4) at=$&tk
      meas tran b3 find v(cn3) at=$&tk
      meas tran b2 find v(cn2) at=$&tk
      meas tran b1 find v(cn1) at=$&tk
      meas tran b0 find v(cn0) at=$&tk
      let bok = (b8 ge 0)*(b7 ge 0)*(b6 ge 0)*(b5 ge 0)*(b4 ge 0)*(b3 ge 0)*(b2 ge 0)*(b1 ge 0)*(b0 ge 0)
      if bok lt 0.5
        echo "trim: a count bit of calibration conversion $&k could not be read; no codes"
        let ok = 0
        break
      end
      let ck = (b8 gt 0.9)*256 + (b7 gt 0.9)*128 + (b6 gt 0.9)*64 + (b5 gt 0.9)*32 + (b4 gt 0.9)*16
      let ck = ck + (b3 gt 0.9)*8 + (b2 gt 0.9)*4 + (b1 gt 0.9)*2 + (b0 gt 0.9)
      let csum = csum + ck
      if ck lt cal_count_min
        let cal_count_min = ck
      end
      if ck gt cal_count_max
        let cal_count_max = ck
      end
      echo "trim: calibration conversion $&k: count $&ck"
      let k = k + 1
    end
  end
  if ok gt 0.5
    let cal_n0 = csum/8
    print cal_n0 cal_count_min cal_count_max cal_us
* ---- the two conversions: error read before the next start clears it ----
    meas tran verr_1 find v(err) at=4975u
    let tlast = tstop - 1u
    meas tran verr_2 find v(err) at=$&tlast
    let td1 = -1
    let td2 = -1
    if verr_1 gt 0.9
      echo "trim: the conversion of vin1 flagged an error; no codes for it"
    else
      meas tran td1 when v(done)=0.9 rise=1 from=4400u to=4976u
      if td1 lt 0
        echo "trim: no done for the conversion of vin1; no codes for it"
      end
    end
    if verr_2 gt 0.9
      echo "trim: the conversion of vin2 flagged an error; no codes for it"
    else
      meas tran td2 when v(done)=0.9 rise=1 from=4980u
      if td2 lt 0
        echo "trim: no done for the conversion of vin2; no codes for it"
      end
    end
    let j = 1
    while j le 2
      if j eq 1
        let tr = td1 + 0.5u
        let vj = vin1_v
      else
        let tr = td2 + 0.5u
        let vj = vin2_v
      end
      if tr gt 0
* each bit preset to -1, as above
        let a7 = -1
        let a6 = -1
        let a5 = -1
        let a4 = -1
        let a3 = -1
        let a2 = -1
        let a1 = -1
        let a0 = -1
        let t7 = -1
        let t6 = -1
        let t5 = -1
        let t4 = -1
        let t3 = -1
        let t2 = -1
        let t1 = -1
        let t0 = -1
        let b8 = -1
        let b7 = -1
        let b6 = -1
        let b5 = -1
        let b4 = -1
        let b3 = -1
        let b2 = -1
        let b1 = -1
        let b0 = -1
        meas tran a7 find v(c7) at=$&tr
        meas tran a6 find v(c6) at=$&tr
        meas tran a5 find v(c5) at=$&tr
        meas tran a4 find v(c4) at=$&tr
        meas tran a3 find v(c3) at=$&tr
        meas tran a2 find v(c2) at=$&tr
        meas tran a1 find v(c1) at=$&tr
        meas tran a0 find v(c0) at=$&tr
        meas tran t7 find v(ct7) at=$&tr
        meas tran t6 find v(ct6) at=$&tr
        meas tran t5 find v(ct5) at=$&tr
        meas tran t4 find v(ct4) at=$&tr
        meas tran t3 find v(ct3) at=$&tr
        meas tran t2 find v(ct2) at=$&tr
        meas tran t1 find v(ct1) at=$&tr
        meas tran t0 find v(ct0) at=$&tr
        meas tran b8 find v(cn8) at=$&tr
        meas tran b7 find v(cn7) at=$&tr
        meas tran b6 find v(cn6) at=$&tr
        meas tran b5 find v(cn5) at=$&tr
        meas tran b4 find v(cn4) at=$&tr
        meas tran b3 find v(cn3) at=$&tr
        meas tran b2 find v(cn2) at=$&tr
        meas tran b1 find v(cn1) at=$&tr
        meas tran b0 find v(cn0) at=$&tr
        let bok = (a7 ge 0)*(a6 ge 0)*(a5 ge 0)*(a4 ge 0)*(a3 ge 0)*(a2 ge 0)*(a1 ge 0)*(a0 ge 0)*(t7 ge 0)*(t6 ge 0)*(t5 ge 0)*(t4 ge 0)*(t3 ge 0)*(t2 ge 0)*(t1 ge 0)*(t0 ge 0)*(b8 ge 0)*(b7 ge 0)*(b6 ge 0)*(b5 ge 0)*(b4 ge 0)*(b3 ge 0)*(b2 ge 0)*(b1 ge 0)*(b0 ge 0)
        if bok lt 0.5
          echo "trim: a bit of conversion $&j could not be read; no codes for it"
          let tr = -1
        end
      end
      if tr gt 0
        let cc = (a7 gt 0.9)*128 + (a6 gt 0.9)*64 + (a5 gt 0.9)*32 + (a4 gt 0.9)*16
        let cc = cc + (a3 gt 0.9)*8 + (a2 gt 0.9)*4 + (a1 gt 0.9)*2 + (a0 gt 0.9)
        let ct = (t7 gt 0.9)*128 + (t6 gt 0.9)*64 + (t5 gt 0.9)*32 + (t4 gt 0.9)*16
        let ct = ct + (t3 gt 0.9)*8 + (t2 gt 0.9)*4 + (t1 gt 0.9)*2 + (t0 gt 0.9)
        let cn = (b8 gt 0.9)*256 + (b7 gt 0.9)*128 + (b6 gt 0.9)*64 + (b5 gt 0.9)*32 + (b4 gt 0.9)*16
        let cn = cn + (b3 gt 0.9)*8 + (b2 gt 0.9)*4 + (b1 gt 0.9)*2 + (b0 gt 0.9)
        if j eq 1
          let code_1 = cc
          let code_trim_1 = ct
          let count_1 = cn
          let code_err_1 = cc - 256*vj
          let trim_err_1 = ct - 256*vj
          print code_1 code_trim_1 count_1 code_err_1 trim_err_1
        else
          let code_2 = cc
          let code_trim_2 = ct
          let count_2 = cn
          let code_err_2 = cc - 256*vj
          let trim_err_2 = ct - 256*vj
          print code_2 code_trim_2 count_2 code_err_2 trim_err_2
        end
      end
      let j = j + 1
    end
  end
end
.endc
.end
