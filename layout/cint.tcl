# cint: Rapdual's 30 pF integrating capacitor (cint top bot vss), drawn by Magic from the
# kit's generator. 18 units of sky130_fd_pr__cap_mim_m3_1, w = l = 28.72 um, one generated
# cell placed 18 times (XC01 .. XC18, so each unit is its own device as in the schematic),
# 6 columns by 3 rows. North is the side that faces the op-amp and the reset switch.
# - bot (the op-amp's output): the bottom plates (metal3) as one sheet over the whole array,
#   carried north past the top plates' bus; its pin is the sheet's tongue at the north edge.
# - top (vg): each column's top plates (metal4) joined across the row gaps into one metal4
#   column, the six columns joined by a metal4 bus along the north edge over the bot sheet
#   (so no part of top sees the substrate but its pin); a via3 onto a metal3 pin north of the
#   sheet.
# - vss: a substrate (p-tap) ring round the array; its pin is the ring's west side (metal1).
# Origin: centre of the south-west unit's metal3 (the generator's cell origin).

source layout/util.tcl
random seed 1
drc off

cellname create cint
load cint
box values 0 0 0 0

set cint_w 28.72                  ;# unit w = l (netlist/cint.spice)
set cint_ccov 100                 ;# top-plate contact coverage (%), the generator's ccov
set cint_px 30.8                  ;# column pitch: bot strip (metal4) to next top plate 0.635 um
set cint_py 29.56                 ;# row pitch: capm to capm 0.84 um (capm.2a)

set cint_u [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $cint_w l $cint_w ccov $cint_ccov]
# the top-plate contact (mimcc) of the unit, about the cell origin
load $cint_u
select clear
box values -1000um -1000um 1000um 1000um
select area mimcc
set cint_b [lmap v [select bbox] {expr {$v * 0.005}}]
select clear
load cint
# top plate metal4 over the contact (the generator's 0.005 um surround): x tx1 .. tx2, |y| < th
set cint_tx1 [expr {[lindex $cint_b 0] - 0.005}]
set cint_tx2 [expr {[lindex $cint_b 2] + 0.005}]
set cint_th  [expr {[lindex $cint_b 3] + 0.005}]
# unit outlines from the generator (w = l = 28.72): metal3 |x| < 15.29, |y| < 14.56 (the
# bottom contact included); bottom contact's metal4 strip x 14.79 .. 15.27, |y| < 14.5
set cint_m3x 15.29
set cint_m3y 14.56
set cint_bsy 14.5

for {set j 0} {$j < 3} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        box values 0 0 0 0
        getcell $cint_u child 0 0 parent [expr {$i * $cint_px}]um [expr {$j * $cint_py}]um
        identify [format XC%02d [expr {6 * $j + $i + 1}]]
    }
}
set cint_xE [expr {5 * $cint_px}]      ;# centre of the east column
set cint_yN [expr {2 * $cint_py}]      ;# centre of the north row

# top: columns joined across the row gaps
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$i * $cint_px}]
    for {set j 0} {$j < 2} {incr j} {
        rect m4 [expr {$x + $cint_tx1}] [expr {$j * $cint_py + $cint_th - 0.1}] \
            [expr {$x + $cint_tx2}] [expr {($j + 1) * $cint_py - $cint_th + 0.1}]
    }
}
# top: the north bus (0.6 um past the bottom contacts' strips), the columns up into it
set cint_yb1 [expr {$cint_yN + $cint_bsy + 0.6}]
set cint_yb2 [expr {$cint_yb1 + 2.0}]
rect m4 $cint_tx1 $cint_yb1 [expr {$cint_xE + $cint_tx2}] $cint_yb2
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$i * $cint_px}]
    rect m4 [expr {$x + $cint_tx1}] [expr {$cint_yN + $cint_th - 0.1}] [expr {$x + $cint_tx2}] $cint_yb1
}
# bot: one metal3 sheet under the array and the bus
set cint_x1 [expr {-$cint_m3x}]
set cint_x2 [expr {$cint_xE + $cint_m3x}]
set cint_y1 [expr {-$cint_m3y}]
set cint_ys [expr {$cint_yb2 + 0.5}]    ;# the sheet's north edge
rect m3 $cint_x1 $cint_y1 $cint_x2 $cint_ys

# substrate ring, 2 um clear of the sheet on west, east and south, 4 um on the north (pins)
set cint_gx1 [expr {$cint_x1 - 2.0}]
set cint_gx2 [expr {$cint_x2 + 2.0}]
set cint_gy1 [expr {$cint_y1 - 2.0}]
set cint_gy2 [expr {$cint_ys + 4.0}]
ring p [expr {($cint_gx1 + $cint_gx2) / 2.0}] [expr {($cint_gy1 + $cint_gy2) / 2.0}] \
    [expr {$cint_gx2 - $cint_gx1}] [expr {$cint_gy2 - $cint_gy1}]
# the ring's outer edge (its p+ tap), which the pins reach
select clear
box values -1000um -1000um 1000um 1000um
select area psd
set cint_r [lmap v [select bbox] {expr {$v * 0.005}}]
select clear
set cint_rN [lindex $cint_r 3]
set cint_rW [lindex $cint_r 0]

# pins, north side: top left of the middle, bot right of it
set cint_xm [expr {$cint_xE / 2.0}]
set cint_xt [expr {$cint_xm - 3.0}]
set cint_yv [expr {$cint_ys + 0.9}]     ;# via3 onto top's pin, 0.65 um north of the sheet
rect m4 [expr {$cint_xt - 0.5}] [expr {$cint_yb2 - 0.1}] [expr {$cint_xt + 0.5}] [expr {$cint_yv + 0.25}]
via3 $cint_xt $cint_yv
pin top 1 m3 [expr {$cint_xt - 0.5}] [expr {$cint_yv - 0.25}] [expr {$cint_xt + 0.5}] $cint_rN
pin bot 2 m3 [expr {$cint_xm + 2.0}] [expr {$cint_ys - 0.5}] [expr {$cint_xm + 4.0}] $cint_rN
# vss: the ring's west side (metal1), level with the middle row
pin vss 3 m1 $cint_rW [expr {$cint_py - 1.0}] [expr {$cint_gx1 + 0.115}] [expr {$cint_py + 1.0}]
