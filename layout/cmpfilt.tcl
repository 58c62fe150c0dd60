# cmpfilt: the comparator's input filter, drawn by Magic from the kit's device generators (sourced by core.tcl).
# The filter cell (a b vss), drawn about its centre and placed in core between the
# comparator's inp and the op-amp's out pin. R: 28 bars of res_high_po_0p35, l = 26, at 0.83 um
# pitch in one substrate ring (metal1 on its left side, vss), one serpentine: a enters bar 27
# (right) at its bottom end, b leaves bar 0 (left) at its bottom end, neighbours joined on
# metal1 at alternate ends (27-26 top, 26-25 bottom, ... 1-0 top). C: one cap_mim_m3_1
# 30 x 30 um over the resistor (and 3.7 um past its ring's sides), bottom plate (metal3) on vss
# through a tab, via2 and via1 at its left edge and metal1 to the ring's left side; top plate
# (metal4) on b through a metal4 strap, via3, a metal3 island (1.34 um from the cap, capm.11)
# and via2 onto b's metal2. a and b leave on metal2 along y = -14.0, right and left.
cellname create cmpfilt
load cmpfilt
box values 0 0 0 0
set fl 26.0                                      ;# bar length
set fr [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l $fl nx 28 guard 1 viagl 100]
getcell $fr child 0 0 parent 0 0
identify XR
proc fbx {k} { expr {($k - 13.5) * 0.83} }
# bars k-1 and k joined on metal1 over their end pads (|y| l/2 - 0.055 .. l/2 + 2.05) at end s
for {set k 27} {$k >= 1} {incr k -1} {
    set y1 [expr {(27 - $k) % 2 == 0 ? $fl/2 + 0.2 : -$fl/2 - 1.8}]
    rect m1 [expr {[fbx [expr {$k - 1}]] - 0.125}] $y1 [expr {[fbx $k] + 0.125}] [expr {$y1 + 1.6}]
}
set fc [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
box values 0 0 0 0
getcell $fc child 0 0 parent 0 0
identify XC1
# (the cap's metal3 spans x -+15.93, y -+15.2; capm x -15.73 .. 14.27; top plate metal4 from
# x -15.535)
set yab [expr {-$fl/2 - 1.0}]
# a: bar 27's bottom end out to the right
via1 [fbx 27] $yab
hwire m2 $yab [expr {[fbx 27] - 0.18}] 16.5
# b: bar 0's bottom end out to the left, to the island (via2 at -18.75, via3 at -17.95) and the
# metal4 strap onto the top plate
via1 [fbx 0] $yab
hwire m2 $yab -19.05 [expr {[fbx 0] + 0.18}]
rect m3 -19.05 [expr {$yab - 0.4}] -17.65 [expr {$yab + 0.4}]
via2 -18.75 $yab
via3 -17.95 $yab
hwire m4 $yab -18.2 -15.3 0.6
# vss: a metal3 tab on the bottom plate's left edge, via2 and via1 in it, metal1 to the ring's
# left side (x -12.0)
rect m3 -17.2 1.5 -15.8 2.5
via2 -16.75 2.0
via1 -16.75 2.0
rect m1 -16.93 1.82 -11.9 2.18
set flt_pins [list \
    a   1 m2 16.1 [expr {$yab - 0.2}] 16.5 [expr {$yab + 0.2}] \
    b   2 m2 -19.05 [expr {$yab - 0.2}] -18.45 [expr {$yab + 0.2}] \
    vss 3 m1 -16.3 1.82 -15.7 2.18 ]
foreach {n i l x1 y1 x2 y2} $flt_pins { pin $n $i $l $x1 $y1 $x2 $y2 }

