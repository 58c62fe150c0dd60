* core: Rapdual's drawn analog block (bias, op-amp, the comparator's filter, comparator); a parent
* Budget <= 8 uA. outf is labelled in the drawn core's top cell: benches probe v(xc.outf).
.subckt core vdd vss vcm vg out clk cmp
xbias vdd vss ib_op ib_cmp bias
xop   vdd vss vcm vg out ib_op opamp
xflt  out outf vss cmpfilt
xcmp  vdd vss outf vcm clk cmp ib_cmp comparator
.ends core
