* core: the drawn analog block of Rapdual.
* bias + integrator op-amp (inp = vcm, inn = vg) + the comparator's input filter (out to
* outf, first order, tau ~2 us) + comparator (inp = outf, inn = vcm).
* Budget <= 8 uA. A parent: decks .include it; its leaves are listed cells of the sign-off.
* outf is labelled in the drawn core's top cell, so benches probe v(xc.outf) on the extraction.
.subckt core vdd vss vcm vg out clk cmp
xbias vdd vss ib_op ib_cmp bias
xop   vdd vss vcm vg out ib_op opamp
xflt  out outf vss cmpfilt
xcmp  vdd vss outf vcm clk cmp ib_cmp comparator
.ends core
