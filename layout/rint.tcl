# rint: Rapdual's 20 MOhm integrating resistor, drawn by Magic from the kit's generator.
# 22 bars of res_xhigh_po_0p35, l = 135.6 um, at 0.83 um pitch in one substrate guard ring
# (the generator's; mcon and metal1 on its bottom side only): bars 1..20 in series as a
# serpentine of metal1 straps at alternate ends, bars 0 and 21 dummies (both ends on the ring,
# vss), so every active bar sees the same neighbours. The bodies' substrate is the ring: vss.
# a (rfar, bar 1) and b (vg, bar 20) leave at the bottom on metal2 across the ring.
# Coordinates in um about the array's centre.
source layout/util.tcl
random seed 1   ;# repeatable GDS
drc off         ;# checked after the run, on the GDS
box values 0 0 0 0

cellname create rint
load rint
box values 0 0 0 0
set rint_l  135.6                ;# segment length (netlist/rint.spice)
set rint_n  22                   ;# bars: 20 segments and a dummy at each end
set r [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
        w 0.35 l $rint_l nx $rint_n guard 1 viagb 100]
load rint
box values 0 0 0 0
getcell $r child 0 0 parent 0 0
identify XR

proc rint_x {k} { expr {($k - 10.5) * 0.83} }       ;# bar k's centre
set rint_p1 [expr {$rint_l/2 + 0.145}]               ;# contact pads: |y| 67.945 .. 69.85
set rint_p2 [expr {$rint_l/2 + 2.05}]
# serpentine: bars k and k+1 joined at the top for odd k, at the bottom for even k (metal1
# over the pads' inner part)
for {set k 1} {$k < 20} {incr k} {
    set y1 [expr {$k % 2 ? $rint_p1 + 0.6 : -$rint_p2}]
    set y2 [expr {$k % 2 ? $rint_p2 : -$rint_p1 - 0.6}]
    rect m1 [expr {[rint_x $k] - 0.125}] $y1 [expr {[rint_x [expr {$k + 1}]] + 0.125}] $y2
}
# dummies: both ends on the ring (local interconnect, from the pad out to the ring's sides)
foreach k {0 21} {
    set x [rint_x $k]
    rect li [expr {$x - 0.17}] [expr {$rint_p2 - 0.2}] [expr {$x + 0.17}] 70.53
    rect li [expr {$x - 0.17}] -70.53 [expr {$x + 0.17}] [expr {-$rint_p2 + 0.2}]
}
# a and b: via1 on the bottom pads of bars 1 and 20, metal2 down across the ring to the edge
set rint_yb -72.0
foreach {name k idx} {a 1 1 b 20 2} {
    set x [rint_x $k]
    set yv [expr {-$rint_p1 - 1.0}]
    via1 $x $yv
    vwire m2 $x $rint_yb [expr {$yv + 0.18}] 0.36
    pin $name $idx m2 [expr {$x - 0.18}] $rint_yb [expr {$x + 0.18}] [expr {$rint_yb + 0.5}]
}
# vss: the ring's bottom side (metal1)
pin vss 3 m1 -2.0 -70.56 2.0 -70.33
