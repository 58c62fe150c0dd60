* core_supply: the core's average supply current while converting (bias, op-amp, comparator).
* The op-amp as a follower at vcm (vg tied to out, its DC state in the integrator), the
* comparator clocked at 1 MHz through 1 kOhm with 3 ns edges, as in the converter.
* core_supply_ua: the average of the core's vdd current over 8 clocks, after 4 clocks of
* settling from a defined start (the latches start reset; known trap: a latch left numerically
* balanced by a large step draws ten times its current, so the step is held to 0.05 ns).

.include $ROOT/netlist/core.spice

vdd  vdd 0 {vdd}
vss  vss 0 0
vvcm vcm 0 {vcm}
vclk clks 0 pulse(0 {vdd} 0 3n 3n 0.497u 1u)
rclk clks clk 1k
xc   vdd vss vcm out out clk cmp core
.nodeset v(xc.xbias.nr)=0.07
.ic v(xc.xcmp.q)=0 v(xc.xcmp.qb)={vdd}

.save i(vdd) v(cmp)

.control
set num_threads=1
option method=gear trtol=1
tran 10n 12u 0 0.05n
meas tran iavg avg i(vdd) from=4u to=12u
let core_supply_ua = -iavg*1e6
print core_supply_ua
.endc
.end
