# cint: Rapdual's 30 pF integrating capacitor (cint top bot vss), drawn by Magic from the
# kit's generator. 18 units of sky130_fd_pr__cap_mim_m3_1, w = l = 28.72 um: one generated
# cell placed 18 times (XC01 .. XC18, each unit its own device as in the schematic), 6
# columns by 3 rows. North is the side that faces the op-amp and the reset switch.
# - bot (the op-amp's output): the bottom plates (metal3) as one sheet under the whole array,
#   carried north under the top plates' bus; its pin is a tongue of the sheet at the north edge.
# - top (vg): each column's top-plate contacts (metal4) joined across the row gaps into one
#   metal4 column, the six columns joined by a metal4 bus along the north edge over the bot
#   sheet, so that no part of top but its pin lies outside the sheet; a via3 onto a metal3
#   pin north of the sheet.
# - vss: a substrate (p-tap) ring round the array; its pin is the ring's west side (metal1).
# Origin: the cell's south-west corner (the ring's p-well edge).

source layout/util.tcl
random seed 1
drc off

cellname create cint
load cint
box values 0 0 0 0

set cint_w 28.72      ;# unit w = l (netlist/cint.spice)
set cint_ccov 10      ;# top-plate contact: 10 % of the plate's width (notes/layout-cint.md, trap 1)
set cint_px 30.8      ;# column pitch: a unit's bottom-contact metal4 to the next top plate 0.635 um
set cint_py 29.56     ;# row pitch: capm to capm 0.84 um (capm.2a)

set cint_u [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $cint_w l $cint_w ccov $cint_ccov]
# the unit's top-plate contact (mimcc), about its cell origin
load $cint_u
select clear
box values -1000um -1000um 1000um 1000um
select area mimcc
set cint_b [lmap v [select bbox] {expr {$v * 0.005}}]
select clear
load cint
# its metal4 (the generator's 0.005 um surround): x tx1 .. tx2, |y| < th about the origin
set cint_tx1 [expr {[lindex $cint_b 0] - 0.005}]
set cint_tx2 [expr {[lindex $cint_b 2] + 0.005}]
set cint_th  [expr {[lindex $cint_b 3] + 0.005}]
# unit outline (w = l = 28.72): metal3 |x| < 15.29, |y| < 14.56 (bottom contact included);
# the bottom contact's metal4 strip at x 14.79 .. 15.27, |y| < 14.5
set cint_m3x 15.29
set cint_m3y 14.56
set cint_bsy 14.5
# the ring's line 2 um outside the sheet; its outer edge (p-well) 0.265 um beyond the line
set cint_gap 2.0
set cint_ox [expr {$cint_m3x + $cint_gap + 0.265}]   ;# centre of unit column 0
set cint_oy [expr {$cint_m3y + $cint_gap + 0.265}]   ;# centre of unit row 0

for {set j 0} {$j < 3} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        box values 0 0 0 0
        getcell $cint_u child 0 0 parent [expr {$cint_ox + $i * $cint_px}]um \
            [expr {$cint_oy + $j * $cint_py}]um
        identify [format XC%02d [expr {6 * $j + $i + 1}]]
    }
}
set cint_xE [expr {$cint_ox + 5 * $cint_px}]   ;# centre of the east column
set cint_yN [expr {$cint_oy + 2 * $cint_py}]   ;# centre of the north row

# top: each column's contacts joined across the two row gaps
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$cint_ox + $i * $cint_px}]
    for {set j 0} {$j < 2} {incr j} {
        set y [expr {$cint_oy + $j * $cint_py}]
        rect m4 [expr {$x + $cint_tx1}] [expr {$y + $cint_th - 0.1}] \
            [expr {$x + $cint_tx2}] [expr {$y + $cint_py - $cint_th + 0.1}]
    }
}
# top: the north bus, 0.6 um north of the bottom contacts' strips, 2 um wide; the columns up
# into it
set cint_yb1 [expr {$cint_yN + $cint_bsy + 0.6}]
set cint_yb2 [expr {$cint_yb1 + 2.0}]
rect m4 [expr {$cint_ox + $cint_tx1}] $cint_yb1 [expr {$cint_xE + $cint_tx2}] $cint_yb2
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$cint_ox + $i * $cint_px}]
    rect m4 [expr {$x + $cint_tx1}] [expr {$cint_yN + $cint_th - 0.1}] [expr {$x + $cint_tx2}] $cint_yb1
}
# bot: one metal3 sheet under the array and the bus
set cint_x1 [expr {$cint_ox - $cint_m3x}]
set cint_x2 [expr {$cint_xE + $cint_m3x}]
set cint_y1 [expr {$cint_oy - $cint_m3y}]
set cint_ys [expr {$cint_yb2 + 0.5}]    ;# the sheet's north edge
rect m3 $cint_x1 $cint_y1 $cint_x2 $cint_ys

# substrate ring: its line 2 um clear of the sheet on the west, east and south, 4 um on the
# north (room for top's via3)
set cint_gx1 [expr {$cint_x1 - $cint_gap}]
set cint_gx2 [expr {$cint_x2 + $cint_gap}]
set cint_gy1 [expr {$cint_y1 - $cint_gap}]
set cint_gy2 [expr {$cint_ys + 4.0}]
ring p [expr {($cint_gx1 + $cint_gx2) / 2.0}] [expr {($cint_gy1 + $cint_gy2) / 2.0}] \
    [expr {$cint_gx2 - $cint_gx1}] [expr {$cint_gy2 - $cint_gy1}]
# the cell's outline after the ring, which the pins reach
select top cell
set cint_r [lmap v [box values] {expr {$v * 0.005}}]
select clear
set cint_rW [lindex $cint_r 0]
set cint_rN [lindex $cint_r 3]

# pins on the north side, top left of the middle and bot right of it
set cint_xm [expr {($cint_ox + $cint_xE) / 2.0}]
set cint_xt [expr {$cint_xm - 3.0}]
set cint_yv [expr {$cint_ys + 0.9}]     ;# top's via3, its metal3 0.65 um north of the sheet
rect m4 [expr {$cint_xt - 0.5}] [expr {$cint_yb2 - 0.1}] [expr {$cint_xt + 0.5}] [expr {$cint_yv + 0.25}]
via3 $cint_xt $cint_yv
pin top 1 m3 [expr {$cint_xt - 0.5}] [expr {$cint_yv - 0.25}] [expr {$cint_xt + 0.5}] $cint_rN
pin bot 2 m3 [expr {$cint_xm + 2.0}] [expr {$cint_ys - 0.5}] [expr {$cint_xm + 4.0}] $cint_rN
# vss: the ring's west side (metal1), level with the middle row
pin vss 3 m1 $cint_rW [expr {$cint_oy + $cint_py - 1.0}] [expr {$cint_gx1 + 0.115}] \
    [expr {$cint_oy + $cint_py + 1.0}]
