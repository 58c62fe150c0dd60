# rint: Rapdual's 20 MOhm integrating resistor, drawn by Magic from the kit's generator.
# 43 bars of res_xhigh_po_0p35, l = 66.18 um, at 0.83 um pitch in one substrate guard ring
# (the generator's; mcon and metal1 on its bottom side only): bars 1..41 in series as a
# serpentine of metal1 straps at alternate ends, bars 0 and 42 dummies (both ends on the ring,
# vss), so every active bar sees the same neighbours. The bodies' substrate is the ring: vss.
# The odd count puts a (rfar) at bar 1's bottom and b (vg) at bar 41's top: each leaves on
# metal2 across its side of the ring, so the macro lays rint between the multiplexer and vg.
# Coordinates in um about the array's centre.
source layout/util.tcl
random seed 1   ;# repeatable GDS
drc off         ;# checked after the run, on the GDS
box values 0 0 0 0

cellname create rint
load rint
box values 0 0 0 0
set rint_l  66.18                ;# segment length (netlist/rint.spice)
set rint_n  43                   ;# bars: 41 segments and a dummy at each end
set r [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
        w 0.35 l $rint_l nx $rint_n guard 1 viagb 100]
load rint
box values 0 0 0 0
getcell $r child 0 0 parent 0 0
identify XR

proc rint_x {k} { expr {($k - 21) * 0.83} }         ;# bar k's centre
set rint_p1 [expr {$rint_l/2 + 0.145}]               ;# contact pads: |y| l/2 + 0.145 .. + 2.05
set rint_p2 [expr {$rint_l/2 + 2.05}]
set rint_yr [expr {$rint_l/2 + 2.65}]                ;# the ring's contact line, |y|
# serpentine: bars k and k+1 joined at the top for odd k, at the bottom for even k (metal1
# over the pads' inner part)
for {set k 1} {$k < 41} {incr k} {
    set y1 [expr {$k % 2 ? $rint_p1 + 0.6 : -$rint_p2}]
    set y2 [expr {$k % 2 ? $rint_p2 : -$rint_p1 - 0.6}]
    rect m1 [expr {[rint_x $k] - 0.125}] $y1 [expr {[rint_x [expr {$k + 1}]] + 0.125}] $y2
}
# dummies: both ends on the ring (local interconnect, from the pad out to the ring's sides)
foreach k {0 42} {
    set x [rint_x $k]
    rect li [expr {$x - 0.17}] [expr {$rint_p2 - 0.2}] [expr {$x + 0.17}] [expr {$rint_yr + 0.085}]
    rect li [expr {$x - 0.17}] [expr {-$rint_yr - 0.085}] [expr {$x + 0.17}] [expr {-$rint_p2 + 0.2}]
}
# a: via1 on bar 1's bottom pad, metal2 down across the ring to the edge; b: bar 41's top pad,
# metal2 up across the ring
set rint_ye [expr {$rint_yr + 1.5}]
foreach {name k idx s} {a 1 1 -1 b 41 2 1} {
    set x [rint_x $k]
    set yv [expr {$s * ($rint_p1 + 1.0)}]
    via1 $x $yv
    set ye [expr {$s * $rint_ye}]
    vwire m2 $x [expr {min($yv, $ye) - ($s < 0 ? 0 : 0.18)}] [expr {max($yv, $ye) + ($s < 0 ? 0.18 : 0)}] 0.36
    pin $name $idx m2 [expr {$x - 0.18}] [expr {min($ye, $ye - $s * 0.5)}] [expr {$x + 0.18}] [expr {max($ye, $ye - $s * 0.5)}]
}
# vss: the ring's bottom side (metal1)
pin vss 3 m1 -2.0 [expr {-$rint_yr - 0.115}] 2.0 [expr {-$rint_yr + 0.115}]
