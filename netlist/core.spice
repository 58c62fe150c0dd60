* core: the drawn analog block of Rapdual.
* bias + integrator op-amp (inp = vcm, inn = vg) + comparator (inp = out, inn = vcm).
* Budget <= 8 uA. A parent: decks .include it; its leaves are listed cells of the sign-off.
.subckt core vdd vss vcm vg out clk cmp
xbias vdd vss ib_op ib_cmp bias
xop   vdd vss vcm vg out ib_op opamp
xcmp  vdd vss out vcm clk cmp ib_cmp comparator
.ends core
