* bias_startup: does the bias start from a supply ramp, and to the right current?
* Two copies of `core`: xon on a steady supply, forced into its operating state by a
* .nodeset on the bias resistor's top node nr; xramp on a supply ramped from 0 V over
* {tramp}. iref_ratio is the ramped copy's resistor voltage (its reference current times
* the resistor) over the forced copy's, 200 us after the ramp has ended.
* The clock is held low: the comparator draws only its static current.

.param tramp = 1m
* resistor voltage in the operating state (69 mV at tt; a value near it is all .nodeset needs)
.param nr_on = 0.07

.include $ROOT/netlist/core.spice

vss  vss  0 0
vvcm vcm  0 {vcm}
vclk clk  0 0
von  vdd_on   0 {vdd}
vrmp vdd_ramp 0 pwl(0 0 {tramp} {vdd})
* carries {tramp} into .control
vtr  trm 0 {tramp}

xon   vdd_on   vss vcm vg_on out_on clk cmp_on core
xramp vdd_ramp vss vcm vg_r  out_r  clk cmp_r  core
* both op-amps as followers, as in the converter's reset state
ron  out_on vg_on 1k
rrmp out_r  vg_r  1k

.nodeset v(xon.xbias.nr)={nr_on}

.save v(xon.xbias.nr) v(xramp.xbias.nr) v(vdd_ramp)

.control
set num_threads=1
let tend = @vtr[dc] + 200u
tran 100n $&tend 0 1u
meas tran von_nr find v(xon.xbias.nr) at=$&tend
meas tran vr_nr find v(xramp.xbias.nr) at=$&tend
let iref_ratio = vr_nr/von_nr
print iref_ratio
.endc
.end
