* cmp_kick: the StrongARM's kickback on the filtered comparator input and its effect on the
* trip (Rapdual), core + cint, the run-down through the comparator's trip.
* The integrator runs down as in RUN_DOWN (rint from vrefp into vg, cint from vg to out), out
* from vcm + 8 mV through vcm; the clock as in convert (1 MHz, 3 ns edges through 1 kOhm,
* rising at k us): the comparator decides on each falling edge (k + 0.5 us) and its SR latch
* starts at cmp = 1, as through a run-down. A second run, the same but with the clock held
* high (latch precharged, no decision, no kick), gives outf as the filter alone makes it from
* the same out; d(t) = outf(clocked) - outf(clock high) is the kickback on outf.
* The trip: the first falling edge whose decision is cmp = 0, t_dec.
*   kick_eval_uv: the jump of d across the deciding edge (d at t_dec + 50 ns less d at t_dec)
*   kick_pre_uv: the jump of d across the next rising edge (precharge), t_dec + 0.5 us to
*     t_dec + 0.55 us
*   kick_res_uv: d at t_dec, what the kicks of all earlier clocks leave on outf at the deciding
*     edge: it shifts the trip by -kick_res_uv. kick_res_prev_uv, kick_res_prev2_uv: d at the
*     two decisions before (cmp = 1): equal to kick_res_uv once the kicks have reached their
*     periodic state, so that the shift is the same at PRE_RD's and RUN_DOWN's trips (both
*     after a run of cmp = 1 decisions at the same slope) and cancels like an offset.
*   kick_res_after_uv: d at the decision after the trip (cmp = 0 since one clock).
*   trip_outf_mv, trip_prev_outf_mv: outf - vcm at the deciding edge and at the one before
*     (the trip lies between); trip_out_mv: out - vcm at the deciding edge.
*   flt_lag_us: outf's lag behind out in the clock-high run, (outf - out)/slope at t_dec: the
*     filter's delay on the transient ramp (cmp_noise's flt_tau_us from its response).
*   slope_mv_us: out's slope there (one count of ramp per us).
*   trip_us: the deciding edge's time.
* gear with trtol = 1 (the StrongARM's regeneration, known trap), the step at most 2 ns: a
* reference run with the step held to 0.05 ns (tt, 2026-12-25) gave the same figures but for
* kick_res_after_uv (-52 against -42 uV). No current is read here (the 0.05 ns trap is about
* a latch held numerically balanced, and the latch regenerates every clock). The held clock is
* the pulse at equal levels with a 200 us period: with its 1 us period the run stopped on a
* collapsed step at an edge (note "Filter: kick bench stopped on a flat clock").
* Figures (core extracted, 2026-12-25), in note "The comparator's input filter (cmpfilt)".

.include $ROOT/netlist/core.spice
.include $ROOT/netlist/rint_tc.spice

vdd  vdd 0 {vdd}
vss  vss 0 0
vvcm vcm 0 {vcm}
vref ref 0 {vrefp}
vclk clks 0 pulse(0 {vdd} 0 3n 3n 0.497u 1u)
rclk clks clk 1k
xc   vdd vss vcm vg out clk cmp core
xr   ref vg vss rint_tc
xci  vg out vss cint
.ic v(out)={vcm+8m} v(vg)={vcm} v(xc.outf)={vcm+8m} v(xc.xcmp.q)={vdd} v(xc.xcmp.qb)=0
.save v(out) v(xc.outf) v(cmp) v(clks)

.control
set num_threads=1
option method=gear trtol=1
let vdd_v = @vdd[dc]
let vcm_v = @vvcm[dc]
let half = vdd_v/2
tran 1n 24u 0 2n
meas tran ttrip when v(cmp)=$&half fall=1 td=1.2u
if ttrip lt 0
  echo "cmp_kick: no trip"
  quit 1
end
let tdec = floor((ttrip - 0.5u)/1u)*1u + 0.5u
if ttrip - tdec gt 0.1u
  echo "cmp_kick: the trip is no decision's (cmp fell late after an edge)"
  quit 1
end
if tdec gt 20.6u
  echo "cmp_kick: the trip came too late for the run"
  quit 1
end
if tdec lt 6u
  echo "cmp_kick: the trip came before the filter had settled to the ramp"
  quit 1
end
let tb = tdec - 0.6u
let cb = 99
meas tran cb find v(cmp) at=$&tb
if cb lt half
  echo "cmp_kick: the decision before the trip was not cmp = 1"
  quit 1
end
let t0 = tdec - 2u
let t1 = tdec - 1u
let t2 = tdec
let t3 = tdec + 50n
let t4 = tdec + 0.5u
let t5 = tdec + 0.55u
let t6 = tdec + 1u
let a0 = 99
let a1 = 99
let a2 = 99
let a3 = 99
let a4 = 99
let a5 = 99
let a6 = 99
let o2 = 99
meas tran a0 find v(xc.outf) at=$&t0
meas tran a1 find v(xc.outf) at=$&t1
meas tran a2 find v(xc.outf) at=$&t2
meas tran a3 find v(xc.outf) at=$&t3
meas tran a4 find v(xc.outf) at=$&t4
meas tran a5 find v(xc.outf) at=$&t5
meas tran a6 find v(xc.outf) at=$&t6
meas tran o2 find v(out) at=$&t2
let fails = (a0 gt 50) + (a1 gt 50) + (a2 gt 50) + (a3 gt 50) + (a4 gt 50) + (a5 gt 50)
let fails = fails + (a6 gt 50) + (o2 gt 50)
if fails gt 0
  echo "cmp_kick: a measure failed (clocked run)"
  quit 1
end
* the clocked run's figures as variables (a let vector belongs to its run's plot)
set va0 = "$&a0"
set va1 = "$&a1"
set va2 = "$&a2"
set va3 = "$&a3"
set va4 = "$&a4"
set va5 = "$&a5"
set va6 = "$&a6"
set vo2 = "$&o2"
set vt0 = "$&t0"
set vt1 = "$&t1"
set vt2 = "$&t2"
set vt3 = "$&t3"
set vt4 = "$&t4"
set vt5 = "$&t5"
set vt6 = "$&t6"
set vvcm = "$&vcm_v"
* the same run with the clock held high
alter @vclk[pulse] = [ $&vdd_v $&vdd_v 0 3n 3n 100u 200u ]
tran 1n 24u 0 2n
let b0 = 99
let b1 = 99
let b2 = 99
let b3 = 99
let b4 = 99
let b5 = 99
let b6 = 99
let p0 = 99
let p2 = 99
meas tran b0 find v(xc.outf) at=$vt0
meas tran b1 find v(xc.outf) at=$vt1
meas tran b2 find v(xc.outf) at=$vt2
meas tran b3 find v(xc.outf) at=$vt3
meas tran b4 find v(xc.outf) at=$vt4
meas tran b5 find v(xc.outf) at=$vt5
meas tran b6 find v(xc.outf) at=$vt6
meas tran p0 find v(out) at=$vt0
meas tran p2 find v(out) at=$vt2
let fails = (b0 gt 50) + (b1 gt 50) + (b2 gt 50) + (b3 gt 50) + (b4 gt 50) + (b5 gt 50)
let fails = fails + (b6 gt 50) + (p0 gt 50) + (p2 gt 50)
if fails gt 0
  echo "cmp_kick: a measure failed (clock-high run)"
  quit 1
end
let slope = (p0 - p2)/2u
let kick_eval_uv = (($va3 - b3) - ($va2 - b2))*1e6
let kick_pre_uv = (($va5 - b5) - ($va4 - b4))*1e6
let kick_res_uv = ($va2 - b2)*1e6
let kick_res_prev_uv = ($va1 - b1)*1e6
let kick_res_prev2_uv = ($va0 - b0)*1e6
let kick_res_after_uv = ($va6 - b6)*1e6
let trip_outf_mv = ($va2 - $vvcm)*1e3
let trip_prev_outf_mv = ($va1 - $vvcm)*1e3
let trip_out_mv = ($vo2 - $vvcm)*1e3
let flt_lag_us = (b2 - p2)/slope*1e6
let slope_mv_us = slope*1e-3
let trip_us = $vt2*1e6
print kick_eval_uv kick_pre_uv kick_res_uv kick_res_prev_uv kick_res_prev2_uv kick_res_after_uv
print trip_outf_mv trip_prev_outf_mv trip_out_mv flt_lag_us slope_mv_us trip_us
.endc
.end
