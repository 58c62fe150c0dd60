# core: Rapdual's drawn analog block (bias + op-amp + comparator + its input filter), from the
# kit's Magic device generators; `make build/core.gds` writes it through layout/write.tcl.
# Each block is its own cell, drawn by its own script (bias.tcl, opamp.tcl, comparator.tcl with
# its input pair "cmp_pair" and loads "cmp_rload", cmpfilt.tcl); this one places them.
# Coordinates in um. Conventions: metal1 runs vertically (device strips, trunks), metal2
# horizontally (tracks); metal3/metal4 for Cc and for the ib strap between the cells; in the
# comparator metal3 verticals between its rows and blocks, metal4 from its MIMs and for clkb.
source layout/util.tcl
random seed 1   ;# repeatable GDS
drc off         ;# checked after the run, on the GDS
box values 0 0 0 0
source layout/bias.tcl
source layout/opamp.tcl
source layout/comparator.tcl
source layout/cmpfilt.tcl

# ---- placement
# bias at the origin, the op-amp right of it (its pins face the bias and the comparator),
# the comparator drawn in core's coordinates (placed at the origin): above the bias, left of
# the op-amp, its loads across the top (over the op-amp's top right); the filter in the gap
# between the comparator's input and the op-amp, above the bias. Core-level straps: ib_op to the op-amp's ib on metal3
# (up out of the bias, along its top at y = 24, down the gap), vss on metal2 (bias NMOS ring to
# the op-amp's vss pin), vdd on metal2/metal1 (bias PMOS vdd track, up the gap to the op-amp's
# vdd pin); ib_cmp up from its pad on metal2 (x = 38.45, crossing the metal3 strap) and left
# under the pair to the comparator's ib; the op-amp's out pin to the filter's a, the filter's
# b (outf) to the comparator's inp, and the comparator's inn to the op-amp's inp (vcm), on
# metal2; the filter's vss onto the comparator's latch ring; the comparator's edge trunks
# (vdd, vss) down to the bias's rings.
cellname create core
load core
box values 0 0 0 0
getcell bias child 0 0 parent 0 0
identify xbias
set xo 96.0                          ;# op-amp origin (its y = 0 is core's)
box values 0 0 0 0
getcell opamp child 0 0 parent ${xo}um 0
identify xop
box values 0 0 0 0
getcell comparator child 0 0 parent 0 0
identify xcmp
# the filter: its ring's left side 1.45 um right of the latch ring's (x 60.7), its ring's top
# 1.9 um under the loads' ring (y 63.6), its a and b exits at y 32.0, above the vcm strap
set xf 77.5
set yf 46.0
box values 0 0 0 0
getcell cmpfilt child 0 0 parent ${xf}um ${yf}um
identify xflt
foreach {n i y} $op_pins { set opy($n) $y }
set xg1 [expr {$xo - 1.0}]           ;# vdd riser (metal1) in the gap
set xg3 [expr {$xo - 1.8}]           ;# ib riser (metal3) in the gap
# ib: the bias's ib_op pad to the op-amp's ib pin
lassign [lrange $bias_pins 17 20] x1 y1 x2 y2
set xibo [expr {($x1 + $x2)/2}]
set yibo [expr {($y1 + $y2)/2}]
set yib3 24.0
via2 $xibo $yibo
vwire m3 $xibo [expr {$yibo - 0.25}] [expr {$yib3 + 0.25}] 0.5
hwire m3 $yib3 [expr {$xibo - 0.25}] [expr {$xg3 + 0.25}] 0.5
vwire m3 $xg3 [expr {$opy(ib) - 0.25}] [expr {$yib3 + 0.25}] 0.5
via2 $xg3 $opy(ib)
hwire m2 $opy(ib) $xg3 [expr {$xo + 0.6}]
# vss: the bias's NMOS ring (right side) to the op-amp's vss pin
via1 $xNr $opy(vss)
hwire m2 $opy(vss) $xNr [expr {$xo + 0.6}]
# vdd: the bias's vdd track on from its PMOS ring to the gap, up to the op-amp's vdd pin
hwire m2 $yPdd $xPr $xg1
via1 $xg1 $yPdd
vwire m1 $xg1 $yPdd $opy(vdd)
via1 $xg1 $opy(vdd)
hwire m2 $opy(vdd) $xg1 [expr {$xo + 0.6}]
# ib_cmp: the bias's pad up to y 24.8, left to the comparator's ib (metal3 at x 21.5)
lassign [lrange $bias_pins 24 27] x1 y1 x2 y2
set xibc [expr {($x1 + $x2)/2}]
vwire m2 $xibc [expr {($y1 + $y2)/2}] 24.95
hwire m2 24.8 $xib [expr {$xibc + 0.15}] 0.3
lbl ib_cmp m2 30.0 24.8
# nr, the bias resistor's top node, named in the top cell (a probe point): the start-up bench
# forces and reads it, and an extraction that cannot take names from the schematic keeps it
rect m2 10.0 [expr {$yNnr - 0.2}] 11.0 [expr {$yNnr + 0.2}]
lbl xbias_nr m2 10.5 $yNnr
# the op-amp's out pin to the filter's a (metal2 at y 32.0, metal1 up at x 94.0 beside the vdd
# riser, metal2 in at y 36.7); the filter's b (outf) to the comparator's inp, down its metal2
# to y 32.0, named in the top cell (a probe point); the filter's vss (its ring and the cap's
# bottom plate, via1 at x 60.75) onto the latch ring's right side (metal1 at x 60.7); the
# comparator's inn to vcm (the op-amp's inp)
set xfa [expr {$xf + 16.5}]
set yfab [expr {$yf - 14.0}]
via1 $xfa $yfab
vwire m1 $xfa $yfab $opy(out)
via1 $xfa $opy(out)
hwire m2 $opy(out) $xfa [expr {$xo + 0.6}]
vwire m2 $xinp [expr {$yfab - 0.2}] 36.8
lbl outf m2 $xinp 34.0
rect m1 60.55 [expr {$yf + 1.82}] [expr {$xf - 16.5}] [expr {$yf + 2.18}]
hwire m2 $opy(inp) $xinn [expr {$xo + 0.6}]
# vdd and vss edge trunks down to the bias's PMOS ring (its vdd track at the left side) and
# NMOS ring (left side)
vwire m3 0 18.6 25.3
via2 0 18.6
vwire m2 0 $yPdd 18.6 0.36
vwire m3 0.8 12.5 25.3
via2 0.8 12.5
hwire m2 12.5 0 0.8 0.36
via1 0 12.5
# core's ports: vdd vss at the bias's, vcm vg out at the op-amp's, clk and cmp at the
# comparator's clk and out
set core_pins [concat [lrange $bias_pins 0 13] [list \
    vcm 3 m2 $xo [expr {$opy(inp) - 0.2}] [expr {$xo + 0.6}] [expr {$opy(inp) + 0.2}] \
    vg  4 m2 $xo [expr {$opy(inn) - 0.2}] [expr {$xo + 0.6}] [expr {$opy(inn) + 0.2}] \
    out 5 m2 $xo [expr {$opy(out) - 0.2}] [expr {$xo + 0.6}] [expr {$opy(out) + 0.2}] \
    clk 6] [lrange $cmp_pins 30 34] [list cmp 7] [lrange $cmp_pins 37 41]]
foreach {n i l x1 y1 x2 y2} $core_pins { pin $n $i $l $x1 $y1 $x2 $y2 }

