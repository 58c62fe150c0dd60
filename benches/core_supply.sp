* core_supply: the core's average supply current while converting (bias, op-amp, comparator).
* The op-amp as a follower at vcm (vg tied to out, its DC state in the integrator), the
* comparator clocked at 1 MHz through 1 kOhm with 3 ns edges, as in the converter.
* core_supply_ua: the average of the core's vdd current over 8 clocks, after 4 clocks of
* settling from a defined start (the latches start reset).
* Known trap: with a large step a StrongARM latch can sit numerically balanced while its clock
* is held and draw ten times its current. Here gear with trtol = 1 resolves it at a 1 ns step:
* against a 0.05 ns step the figure is 0.06 to 0.10 % lower over the five corners (3.6696
* against 3.6724 uA at tt, runs of 2026-12-26 on the extracted core), at a 13th of the CPU.
* The deck checks the trap: at the end of each averaged clock's evaluation (0.45 us after the
* falling edge) o1 and o2 must be apart by 0.8 vdd, or no figure is printed; a measure that
* fails keeps -99 and counts as unresolved.

.include $ROOT/netlist/core.spice

vdd  vdd 0 {vdd}
vss  vss 0 0
vvcm vcm 0 {vcm}
vclk clks 0 pulse(0 {vdd} 0 3n 3n 0.497u 1u)
rclk clks clk 1k
xc   vdd vss vcm out out clk cmp core
.nodeset v(xc.xbias.nr)=0.07
.ic v(xc.xcmp.q)=0 v(xc.xcmp.qb)={vdd}

.save i(vdd) v(cmp) v(xc.xcmp.o1) v(xc.xcmp.o2)

.control
set num_threads=1
option method=gear trtol=1
tran 10n 12u 0 1n
meas tran iavg avg i(vdd) from=4u to=12u
let vdd_v = @vdd[dc]
let nbal = 0
let k = 4
while k lt 12
  let ts = k*1u + 0.95u
  let o1k = -99
  let o2k = -99
  meas tran o1k find v(xc.xcmp.o1) at=$&ts
  meas tran o2k find v(xc.xcmp.o2) at=$&ts
  let unres = (o1k lt -98) + (o2k lt -98) + (abs(o1k - o2k) lt 0.8*vdd_v)
  if unres gt 0
    let nbal = nbal + 1
  end
  let k = k + 1
end
if nbal gt 0
  echo "core_supply: the StrongARM was unresolved (or not measured) at $&nbal of 8 evaluations: no current figure"
else
  let core_supply_ua = -iavg*1e6
  print core_supply_ua
end
.endc
.end
