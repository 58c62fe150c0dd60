* cmp_tran: the comparator's decisions, delay and supply current (Rapdual), bias + comparator.
* Clock 1 MHz, high for the first half of each period: the comparator decides on the falling
* edge (t = k + 0.5 us) and the logic samples out just before the next rising edge (t = k + 1 us).
* inn = vcm; inp steps, 50 ns after each rising edge, through a pattern that flips the answer
* at every decision, from +-1 mV up to the ends of the integrator's swing (1.05 V, 1.50 V).
* cmp_errors: decisions that differ from sign(inp - inn), of 12.
* cmp_delay_ns: the longest time from a falling clock edge to out crossing vdd/2.
* cmp_supply_ua: the comparator's average supply current over the 12 decisions (its vdd pin).

vdd  vdd 0 {vdd}
vcp  vddc 0 {vdd}
vss  vss 0 0
vinn inn 0 {vcm}
vclk clk 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
* decision k (k = 0..11) at 0.5 + k us sees d(k):
*  +1m -1m +3m -3m +10m -10m  (1.50 - vcm) (1.05 - vcm) +1m (1.05 - vcm) (1.50 - vcm) -1m
.param d0=1m d1=-1m d2=3m d3=-3m d4=10m d5=-10m d6={1.50-vcm} d7={1.05-vcm} d8=1m
+ d9={1.05-vcm} d10={1.50-vcm} d11=-1m
vinp inp 0 pwl(0 {vcm+d0} 1.05u {vcm+d0} 1.06u {vcm+d1} 2.05u {vcm+d1} 2.06u {vcm+d2}
+ 3.05u {vcm+d2} 3.06u {vcm+d3} 4.05u {vcm+d3} 4.06u {vcm+d4} 5.05u {vcm+d4} 5.06u {vcm+d5}
+ 6.05u {vcm+d5} 6.06u {vcm+d6} 7.05u {vcm+d6} 7.06u {vcm+d7} 8.05u {vcm+d7} 8.06u {vcm+d8}
+ 9.05u {vcm+d8} 9.06u {vcm+d9} 10.05u {vcm+d9} 10.06u {vcm+d10} 11.05u {vcm+d10}
+ 11.06u {vcm+d11} 13u {vcm+d11})
xb   vdd vss ibop ibcmp bias
xd   ibop ibop vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
xc   vddc vss inp inn clk out ibcmp comparator
.nodeset v(xb.nr)=0.07
* a defined start for the SR latch (out = 0), so the first decision is a transition
.ic v(xc.q)=0 v(xc.qb)={vdd}

.save v(out) v(clk) i(vcp)

.control
set num_threads=1
* gear with a strict truncation-error bound: with the default (trtol = 7) the latch's sub-ns
* regeneration is integrated wrongly at ss_cold and small inputs are decided inverted
option method=gear trtol=1
tran 20n 12.5u 0 50n
let half = 0.5*vecmax(v(clk))
* expected answers: 1 0 1 0 1 0 1 0 1 0 1 0
let expect = vector(12)
let errors = 0
let dmax = 0
let k = 0
while k lt 12
  let ts = k + 0.995
  let tsamp = ts*1e-6
  meas tran o find v(out) at=$&tsamp
  let want = 1 - (k - 2*floor(k/2))
  let got = o gt half
  if got ne want
    let errors = errors + 1
  end
  let tf = (k + 0.5)*1e-6
  if want gt 0.5
    meas tran tc when v(out)=$&half rise=1 td=$&tf
  else
    meas tran tc when v(out)=$&half fall=1 td=$&tf
  end
  let dly = tc - tf
  if dly gt 0.5e-6
    let errors = errors + 1
  end
  if dly gt dmax
    let dmax = dly
  end
  let k = k + 1
end
let cmp_errors = errors
let cmp_delay_ns = dmax*1e9
meas tran iavg avg i(vcp) from=0.5u to=12.5u
let cmp_supply_ua = -iavg*1e6
print cmp_errors cmp_delay_ns cmp_supply_ua
.endc
.end
