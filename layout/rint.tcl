# rint: Rapdual's 20 MOhm integrating resistor, drawn by Magic from the kit's generator.
# 43 legs of res_xhigh_po_0p35 at 0.83 um pitch, in one substrate guard ring: leg 1 is a
# straight segment of 64.02 um (a at its bottom), legs 2..41 are 20 U-shaped segments (the
# generator's snake of two legs, bend at the bottom, both ends at the top), joined at the top
# by local-interconnect straps: a serpentine of 21 devices whose last end (b, leg 41's top)
# lies opposite a. Legs 0 and 42 are straight dummies with both ends on the ring (vss), so
# every active leg has a leg on each side. 21 devices, not 41: ngspice runs the kit's
# behavioural body once a device. The bodies' substrate is the ring: vss.
# Coordinates in um about the array's centre.
source layout/util.tcl
random seed 1   ;# repeatable GDS
drc off         ;# checked after the run, on the GDS
box values 0 0 0 0

cellname create rint
load rint
box values 0 0 0 0
set rint_l 65.5                  ;# a U's leg length
set rint_ls 64.02                ;# a straight leg: its implant spans the U's (urpm.1a, urpm.2)
set rint_s [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
        w 0.35 l $rint_ls nx 1 guard 0]
set rint_u [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
        w 0.35 l $rint_l nx 2 snake 1 guard 0]
load rint
proc rint_x {k} { expr {($k - 21) * 0.83} }         ;# leg k's centre
# the straight cell's pads (local interconnect) span |y| l/2 - 0.08 .. l/2 + 2.08; the snake's
# ends, drawn at its bottom, are mirrored to the top and lifted 0.74 um, and the straight
# legs lifted as much, so that all pads meet one level and all implants one outline
set rint_p1 [expr {$rint_l/2 + 0.92}]
set rint_p2 [expr {$rint_l/2 + 2.08}]
set rint_yu 0.74
foreach {k name} {0 XD1 1 XR01 42 XD2} {
    box values 0 0 0 0
    getcell $rint_s child 0 0 parent [rint_x $k]um ${rint_yu}um
    identify $name
}
for {set j 1} {$j <= 20} {incr j} {
    box values 0 0 0 0
    set xc [expr {([rint_x [expr {2*$j}]] + [rint_x [expr {2*$j + 1}]]) / 2.0}]
    getcell $rint_u v child 0 0 parent ${xc}um ${rint_yu}um
    identify [format XR%02d [expr {$j + 1}]]
}
# serpentine: leg 1's top to leg 2's, and each U's second leg to the next U's first
set rint_ys1 [expr {$rint_p1 + 0.4}]   ;# (straps over the pads' upper part)
set rint_ys2 [expr {$rint_p2 - 0.3}]
for {set k 1} {$k < 41} {incr k 2} {
    rect li [expr {[rint_x $k] - 0.175}] $rint_ys1 [expr {[rint_x [expr {$k + 1}]] + 0.175}] $rint_ys2
}
# the guard ring (metal1 on its left and right sides), its lines 0.105 um outside the legs'
# implant in x and 0.365 um in y, as the generator draws its own
set rint_gx 18.17
set rint_gy [expr {$rint_l/2 + 2.645}]
ring p 0 0 [expr {2*$rint_gx}] [expr {2*$rint_gy}]
# dummies: both ends on the ring's top and bottom (local interconnect)
foreach k {0 42} {
    set x [rint_x $k]
    rect li [expr {$x - 0.175}] [expr {$rint_p2 - 0.2}] [expr {$x + 0.175}] [expr {$rint_gy + 0.085}]
    rect li [expr {$x - 0.175}] [expr {-$rint_gy - 0.085}] [expr {$x + 0.175}] [expr {$rint_yu - $rint_ls/2 - 1.9}]
}
# One cell of one layer set: the generated legs flattened into rint, so that the kit's implant
# (URPM, drawn round each leg with its gaps under 0.84 um closed) is closed across the legs
# too; left as 43 cells, it kept a 0.08 um notch beside every bend (urpm.1a, urpm.2).
flatten -nolabels rint_flat
load rint_flat
cellname delete rint
cellname rename rint_flat rint
load rint
# a: via1 on leg 1's bottom pad, metal2 down across the ring to the edge; b: an mcon and via1 on
# leg 41's top end (local interconnect), metal2 up across the ring
set rint_ye [expr {$rint_gy + 1.0}]
set x [rint_x 1]
set yv [expr {$rint_yu - $rint_ls/2 - 1.0}]
via1 $x $yv
vwire m2 $x [expr {-$rint_ye}] [expr {$yv + 0.18}] 0.36
pin a 1 m2 [expr {$x - 0.18}] [expr {-$rint_ye}] [expr {$x + 0.18}] [expr {-$rint_ye + 0.5}]
set x [rint_x 41]
set yv [expr {($rint_p1 + $rint_p2)/2}]
rect mcon [expr {$x - 0.085}] [expr {$yv - 0.085}] [expr {$x + 0.085}] [expr {$yv + 0.085}]
rect m1 [expr {$x - 0.145}] [expr {$yv - 0.3}] [expr {$x + 0.145}] [expr {$yv + 0.3}]
via1 $x $yv
vwire m2 $x [expr {$yv - 0.18}] $rint_ye 0.36
pin b 2 m2 [expr {$x - 0.18}] [expr {$rint_ye - 0.5}] [expr {$x + 0.18}] $rint_ye
# vss: the ring's left side (metal1)
pin vss 3 m1 [expr {-$rint_gx - 0.115}] -2.0 [expr {-$rint_gx + 0.115}] 2.0
