* cmp_offset: the comparator's input offset (Rapdual), bias + comparator schematic.
* Clock as in cmp_tran: 1 MHz, 3 ns edges through 1 kOhm, high from t = 0 (StrongARM
* precharged, SR latch given out = 0); decisions on the falling edges at k + 0.5 us.
* inn = vcm; inp sits at vcm - 15 mV for 4 us (four decisions of 0 whatever the latch's
* start), then ramps at 0.25 mV a clock, so each falling clock edge sees an input 0.25 mV
* above the last. The first rise of out after 4 us marks the trip: cmp_vos_mv = inp - vcm at
* that falling edge, less half a step. Preamp lag: 0.25 mV/us * its ~70 ns time constant,
* under 0.02 mV. Run with mismatch samples.

vdd  vdd 0 {vdd}
vss  vss 0 0
vinn inn 0 {vcm}
vclk clks 0 pulse({vdd} 0 498.5n 3n 3n 497n 1u)
rclk clks clk 1k
* ramp: vcm - 15 mV until 4 us, +0.25 mV/us, to vcm + 15 mV at 124 us
vinp inp 0 pwl(0 {vcm-15m} 4u {vcm-15m} 124u {vcm+15m})
xb   vdd vss ibop ibcmp bias
xd   ibop ibop vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
xc   vdd vss inp inn clk out ibcmp comparator
.nodeset v(xb.nr)=0.07
* a defined start for the SR latch (out = 0); the clock starts high (StrongARM precharged)
.ic v(xc.q)=0 v(xc.qb)={vdd}

.save v(out) v(clks) v(inp) v(inn)

.control
set num_threads=1
* gear with a strict truncation-error bound, as in cmp_tran: with the default (trtol = 7) the
* latch's sub-ns regeneration is integrated wrongly at ss_cold and small inputs are decided inverted
option method=gear trtol=1
tran 20n 125u 0 50n
let half = 0.5*vecmax(v(clks))
let t1 = -1
meas tran t1 when v(out)=$&half rise=1 td=4u
if t1 lt 0
  echo "cmp_offset: out never rose after 4 us (no trip within +-15 mV)"
  quit 1
end
* the falling edge that made this decision: the last k + 0.5 us before t1
let te = (floor(t1*1e6 - 0.5) + 0.5)*1e-6
let vi = -1
meas tran vi find v(inp) at=$&te
if vi lt 0
  echo "cmp_offset: meas of inp failed"
  quit 1
end
let cmp_vos_mv = (vi - v(inn)[0])*1e3 - 0.125
print cmp_vos_mv
.endc
.end
