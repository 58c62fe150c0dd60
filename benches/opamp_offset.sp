* opamp_offset: the op-amp's input offset (Rapdual), bias + opamp schematic.
* The op-amp as a follower at vcm (out tied to inn), biased by the bias cell, loaded by
* nothing (DC). vos_mv = v(out) - vcm, in mV: systematic offset plus this sample's mismatch.
* The bias is forced into its operating state (.nodeset on its resistor's top node).

vdd  vdd 0 {vdd}
vss  vss 0 0
vvcm vcm 0 {vcm}
xb   vdd vss ibop ibcmp bias
xop  vdd vss vcm out out ibop opamp
* the comparator's bias output, into a diode like the comparator's own
xd   ibcmp ibcmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
.nodeset v(xb.nr)=0.07

.save v(out) v(vcm)

.control
set num_threads=1
op
let vos_mv = (v(out) - v(vcm))*1e3
print vos_mv
.endc
.end
