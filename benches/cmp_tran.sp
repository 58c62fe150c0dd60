* cmp_tran: the comparator's decisions, delay and supply current (Rapdual), bias + comparator.
* Clock 1 MHz from a source with 3 ns edges through 1 kOhm, high from t = 0 (the StrongARM
* precharged, the SR latch given out = 0): the comparator decides on each falling edge
* (t = k + 0.5 us) and the logic samples out just before the next rising edge (t = k + 1 us).
* inn = vcm; inp steps 50 ns after each rising edge. Decision 0 (inp = vcm - 10 mV) is a
* preliminary one, not judged: it sets out = 0 whatever the start state. Decisions 1..12 flip
* the answer each time, from +-1 mV up to the ends of the integrator's swing (1.05 V, 1.52 V),
* so each judged decision is a transition of out that the comparator's own earlier decision
* set up.
* cmp_errors: judged decisions that are wrong at the sample, that do not move out across vdd/2
*   within their clock, or that leave the StrongARM unresolved (|o1 - o2| < 0.8 vdd) at the
*   sample; of 12. A wrong decision also leaves the next one without its transition: both count.
* cmp_delay_ns: the longest time from a judged falling clock edge (the source's mid-edge) to
*   out crossing vdd/2; a decision with no crossing within its clock counts as 1000 ns.
* cmp_supply_ua: the comparator's average vdd current over the 12 judged clocks (1 to 13 us);
*   the bias cell's ib (into the comparator's ib diode) is counted in the bias cell.
* cmp_preamp_gain, cmp_preamp_noise_uv: the preamp's gain and input-referred rms noise (.noise
*   with clk high); the StrongARM's own noise is not in it (no row reads these two).
* The step is held to 0.05 ns: with a larger one the StrongARM can sit numerically balanced
* while its clock is held and draw many times its real current.

vdd  vdd 0 {vdd}
vcp  vddc 0 {vdd}
vss  vss 0 0
vinn inn 0 {vcm}
* clock: high at t = 0, falling edges centred on k + 0.5 us, rising edges on k + 1 us
vclk clks 0 pulse({vdd} 0 498.5n 3n 3n 497n 1u)
rclk clks clk 1k
* decision k (k = 0..12) at k + 0.5 us sees d(k), applied at k + 0.05 us:
*  (-10m, not judged) +1m -1m +3m -3m +10m -10m (1.52 - vcm) (1.05 - vcm) +1m (1.05 - vcm)
*  (1.52 - vcm) -1m
.param d0=-10m d1=1m d2=-1m d3=3m d4=-3m d5=10m d6=-10m d7={1.52-vcm} d8={1.05-vcm} d9=1m
+ d10={1.05-vcm} d11={1.52-vcm} d12=-1m
vinp inp 0 ac 1 pwl(0 {vcm+d0} 1.05u {vcm+d0} 1.06u {vcm+d1} 2.05u {vcm+d1} 2.06u {vcm+d2}
+ 3.05u {vcm+d2} 3.06u {vcm+d3} 4.05u {vcm+d3} 4.06u {vcm+d4} 5.05u {vcm+d4} 5.06u {vcm+d5}
+ 6.05u {vcm+d5} 6.06u {vcm+d6} 7.05u {vcm+d6} 7.06u {vcm+d7} 8.05u {vcm+d7} 8.06u {vcm+d8}
+ 9.05u {vcm+d8} 9.06u {vcm+d9} 10.05u {vcm+d9} 10.06u {vcm+d10} 11.05u {vcm+d10}
+ 11.06u {vcm+d11} 12.05u {vcm+d11} 12.06u {vcm+d12} 14u {vcm+d12})
xb   vdd vss ibop ibcmp bias
xd   ibop ibop vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
xc   vddc vss inp inn clk out ibcmp comparator
.nodeset v(xb.nr)=0.07
* a defined start for the SR latch (out = 0); the clock starts high, so the StrongARM starts
* precharged
.ic v(xc.q)=0 v(xc.qb)={vdd}

.control
set num_threads=1
* the preamp's noise first, at the operating point with clk high (the pulse's value at t = 0)
* and inp = vcm - 10 mV (the pwl's):
* output xa - xb integrated over 1 kHz..10 GHz (below ~1 kHz it is part of the offset, which
* the dual slope cancels), over the gain at 1 kHz. The sparse solver: KLU breaks .noise.
option sparse
op
ac dec 10 1k 1g
let g = mag(v(xc.xa) - v(xc.xb))
let g0 = g[0]
noise v(xc.xa,xc.xb) vinp dec 20 1k 10g
* the transient saves only what it reads (a .save line would leave .noise no data)
save v(out) v(clks) v(xc.o1) v(xc.o2) i(vcp)
* gear with a strict truncation-error bound: with the default (trtol = 7) the latch's sub-ns
* regeneration is integrated wrongly at ss_cold and small inputs are decided inverted
option method=gear trtol=1
tran 0.05n 13u 0 0.05n
let vd = vecmax(v(clks))
let half = 0.5*vd
* expected answers of decisions 1..12: 1 0 1 0 1 0 1 0 1 0 1 0
let errors = 0
let dmax = 0
let k = 1
while k le 12
  let want = k - 2*floor(k/2)
  let tf = (k + 0.5)*1e-6
  let tsamp = (k + 0.995)*1e-6
  let tnext = (k + 1.5)*1e-6
  let o = 99
  let o1 = 99
  let o2 = 99
  meas tran o find v(out) at=$&tsamp
  meas tran o1 find v(xc.o1) at=$&tsamp
  meas tran o2 find v(xc.o2) at=$&tsamp
  if o gt 50
    echo "cmp_tran: meas of out failed at decision $&k"
    quit 1
  end
  if o1 gt 50
    echo "cmp_tran: meas of o1 failed at decision $&k"
    quit 1
  end
  if o2 gt 50
    echo "cmp_tran: meas of o2 failed at decision $&k"
    quit 1
  end
  let got = o gt half
  let bad = 0
  if got ne want
    let bad = 1
  end
  if abs(o1 - o2) lt 0.8*vd
    let bad = 1
  end
  let tc = -1
  if want gt 0.5
    meas tran tc when v(out)=$&half rise=1 td=$&tf
  else
    meas tran tc when v(out)=$&half fall=1 td=$&tf
  end
  let dly = tc - tf
  if tc lt 0
    let dly = 1e-6
  end
  if tc gt tnext
    let dly = 1e-6
  end
  if tc gt tsamp
    let bad = 1
  end
  if tc lt 0
    let bad = 1
  end
  if dly gt dmax
    let dmax = dly
  end
  let errors = errors + bad
  let k = k + 1
end
let cmp_errors = errors
let cmp_delay_ns = dmax*1e9
let iavg = 1
meas tran iavg avg i(vcp) from=1u to=13u
if iavg gt 0
  echo "cmp_tran: meas of the supply current failed"
  quit 1
end
let cmp_supply_ua = -iavg*1e6
let cmp_preamp_gain = ac1.g0
let cmp_preamp_noise_uv = noise2.onoise_total/ac1.g0*1e6
print cmp_errors cmp_delay_ns cmp_supply_ua cmp_preamp_gain cmp_preamp_noise_uv
.endc
.end
