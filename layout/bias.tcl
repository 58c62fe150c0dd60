# bias: the bias cell of Rapdual's core, drawn by Magic from the kit's device generators (sourced by core.tcl).
# The bias cell (vdd vss ib_op ib_cmp). Three bands, bottom to top:
# the resistor string, the NMOS row (1:8 pair and start-up capacitor) in a substrate ring,
# the PMOS row (mirror, outputs, start-up) in an n-well with its n-tap ring.
# All MOS have their gate contact on top only and their drain on the left: the same
# orientation for every matched unit. xL is the left ring line; y = 0 the resistor axis.

# ---- resistor string: 4 x res_high_po_0p35, l = 70, in series (nr - r1 - r2 - r3 - vss).
# Drawn upright in its own cell by the generator (nx = 4 bars at 0.83 um pitch in its
# substrate ring; mcon and metal1 on the ring's bottom side only, as mcon strips on two sides
# meet at the corner and break mcon.1/mcon.2), strapped end to end there, and placed turned by
# 90 degrees so that it lies under the rows. Bar 1's bottom end is nr; bar 4's is vss, tied
# to the ring.
cellname create bias_rstring
load bias_rstring
box values 0 0 0 0
set rl 70.0                      ;# segment length
set r [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l $rl nx 4 guard 1 viagb 100]
getcell $r child 0 0 parent 0 0
identify XR
# end pads: bars at x = -1.245 -0.415 0.415 1.245, contact metal |y| = l/2 - 0.055 .. l/2 + 2.05
set e1 [expr {$rl/2 + 0.2}]
set e2 [expr {$rl/2 + 1.8}]
rect m1 -1.37  $e1 -0.29  $e2     ;# top: bar 1 - bar 2 (r1)
rect m1  0.29  $e1  1.37  $e2     ;# top: bar 3 - bar 4 (r3)
rect m1 -0.54 -$e2  0.54 -$e1     ;# bottom: bar 2 - bar 3 (r2)
rect m1  1.12 [expr {-$rl/2 - 2.7}] 1.37 -$e1   ;# bottom: bar 4 down to the ring's bottom side (vss)

cellname create bias
load bias
box values 0 0 0 0
set xL 0.0
set yR 0.0                       ;# resistor axis
set yN 8.5                       ;# NMOS gate centres
set yP 19.25                     ;# PMOS gate centres
set xN0 [expr {$xL + 3.5}]       ;# NMOS unit 0 (left dummy)
set xP0 [expr {$xL + 5.8}]       ;# PMOS unit 0 (left dummy)
set xR  [expr {$xL + $rl/2 + 2.645}]  ;# resistor centre: its ring's west side on xL

box values 0 0 0 0
getcell bias_rstring 90 child 0 0 parent ${xR}um ${yR}um
identify xres

# ---- NMOS row: D M2a M2b M2c M2d M1 M2e M2f M2g M2h D at 3 um pitch, W/L = 8/2 each.
# M1 (1 unit) in the middle of the eight M2 units: both see the same gradient to first order;
# dummies (all terminals on vss) give the end units the same neighbours as the inner ones.
set nu [gen sky130_fd_pr__nfet_01v8 w 8 l 2 nf 1 guard 0 topc 1 botc 0]
set names {XMDN1 XM2a XM2b XM2c XM2d XM1 XM2e XM2f XM2g XM2h XMDN2}
for {set i 0} {$i < 11} {incr i} {
    dev [lindex $names $i] $nu [expr {$xN0 + 3.0*$i}] $yN
}
# Ms3, the start-up capacitor (W/L = 2/2, gate x, the rest vss), right of the row
set xs3 [expr {$xN0 + 33.5}]
dev XMs3 [gen sky130_fd_pr__nfet_01v8 w 2 l 2 nf 1 guard 0 topc 1 botc 0] $xs3 [expr {$yN - 2.0}]

# NMOS metal2 tracks (y): pg (M2 drains), nr (M2 sources), vss (M1 source, dummies, Ms3)
set yNpg [expr {$yN + 2.6}]
set yNnr [expr {$yN + 0.6}]
set yNss [expr {$yN - 2.6}]
set xpgc [expr {$xL + 0.9}]      ;# pg trunk (metal1) column, left of the rows
set xnrc [expr {$xL + 1.6}]      ;# nr trunk column, down to the resistor's nr end
set xNr  [expr {$xN0 + 36.0}]    ;# right ring line
for {set i 1} {$i <= 9} {incr i} {
    if {$i == 5} continue
    set x [expr {$xN0 + 3.0*$i}]
    via1 [expr {$x - 1.145}] $yNpg
    via1 [expr {$x + 1.145}] $yNnr
}
hwire m2 $yNpg $xpgc [expr {$xN0 + 27.0 - 0.9}]
hwire m2 $yNnr $xnrc [expr {$xN0 + 27.0 + 1.4}]
hwire m2 $yNss $xL $xNr
set xm1 [expr {$xN0 + 15.0}]
via1 [expr {$xm1 + 1.145}] $yNss                       ;# M1 source
foreach x [list $xN0 [expr {$xN0 + 30.0}] $xs3] {       ;# dummies and Ms3: both strips
    via1 [expr {$x - 1.145}] $yNss
    via1 [expr {$x + 1.145}] $yNss
}
via1 $xL $yNss
via1 $xNr $yNss
# gate bar ng over the top contacts of M2a .. M2h, and M1's drain up into it (diode)
rect m1 [expr {$xN0 + 3.0 - 0.98}] [expr {$yN + 4.16}] [expr {$xN0 + 27.0 + 0.98}] [expr {$yN + 4.39}]
rect m1 [expr {$xm1 - 1.26}] [expr {$yN + 3.9}] [expr {$xm1 - 1.03}] [expr {$yN + 4.39}]
# dummy gates to their source strip
foreach x [list $xN0 [expr {$xN0 + 30.0}]] {
    rect m1 [expr {$x + 0.9}] [expr {$yN + 3.9}] [expr {$x + 1.26}] [expr {$yN + 4.39}]
}
# substrate ring round the NMOS row
ring p [expr {($xL + $xNr)/2}] [expr {$yN + 0.1}] [expr {$xNr - $xL}] 10.6
# pg and nr trunks; the nr trunk lands on the resistor's nr end pad
vwire m1 $xnrc [expr {$yR + 1.12}] $yNnr
via1 $xnrc $yNnr
via1 $xpgc $yNpg
# the resistor's ring (west side, metal1) to the NMOS ring's left side
vwire m1 $xL $yR [expr {$yN - 4.5}] 0.23

# ---- PMOS row: D M5 M3 M4 M6 D at 9.2 um pitch, W/L = 4/8 each; mirror M3 (ng) and M4 (pg,
# the diode) side by side, outputs M5 (ib_op) and M6 (ib_cmp) on either side, dummies on vdd.
# Then the start-up pair Ms2 (W/L 0.5/4) and Ms1 (0.42/1), gate contacts level with the row's.
set pu [gen sky130_fd_pr__pfet_01v8 w 4 l 8 nf 1 guard 0 topc 1 botc 0]
set names {XMDP1 XM5 XM3 XM4 XM6 XMDP2}
for {set i 0} {$i < 6} {incr i} {
    dev [lindex $names $i] $pu [expr {$xP0 + 9.2*$i}] $yP
}
set xs2 [expr {$xP0 + 53.5}]
set xs1 [expr {$xP0 + 57.1}]
dev XMs2 [gen sky130_fd_pr__pfet_01v8 w 0.5 l 4 nf 1 guard 0 topc 1 botc 0] $xs2 [expr {$yP + 1.75}]
dev XMs1 [gen sky130_fd_pr__pfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 1 botc 0] $xs1 [expr {$yP + 1.75}]

set yPdd [expr {$yP - 1.3}]      ;# vdd track (sources, dummies)
set yPng [expr {$yP - 0.4}]      ;# ng track (M3 drain, Ms1 drain)
set yPx  [expr {$yP + 0.4}]      ;# x track (Ms2 drain to the x trunk)
set yPib [expr {$yP + 1.2}]      ;# output pads
set yPg  [expr {$yP + 2.32}]     ;# gate contacts' centre line
set xxc  [expr {$xP0 + 58.8}]    ;# x trunk column
set xPr  [expr {$xP0 + 60.0}]    ;# right ring line
set xm5 [expr {$xP0 + 9.2}]
set xm3 [expr {$xP0 + 18.4}]
set xm4 [expr {$xP0 + 27.6}]
set xm6 [expr {$xP0 + 36.8}]
# vdd: sources of M5 M3 M4 M6, both strips of the dummies, Ms2 and Ms1 sources
hwire m2 $yPdd $xL $xPr
foreach x [list $xm5 $xm3 $xm4 $xm6] { via1 [expr {$x + 4.145}] $yPdd }
foreach x [list $xP0 [expr {$xP0 + 46.0}]] {
    via1 [expr {$x - 4.145}] $yPdd
    via1 [expr {$x + 4.145}] $yPdd
    rect m1 [expr {$x + 3.9}] [expr {$yP + 1.9}] [expr {$x + 4.26}] [expr {$yP + 2.435}]  ;# gate to source
}
foreach x [list [expr {$xs2 + 2.145}] [expr {$xs1 + 0.645}]] {
    vwire m1 $x [expr {$yPdd - 0.18}] [expr {$yP + 1.6}] 0.23
    via1 $x $yPdd
}
via1 $xL $yPdd
via1 $xPr $yPdd
# pg gate bar over M5 .. M6, M4's drain up into it (diode); metal2 hops over the dummies'
# gate contacts to the pg trunk (left) and to Ms2's gate (right)
rect m1 [expr {$xm5 - 3.98}] [expr {$yP + 2.205}] [expr {$xm6 + 3.98}] [expr {$yP + 2.435}]
rect m1 [expr {$xm4 - 4.26}] [expr {$yP + 1.9}] [expr {$xm4 - 4.03}] [expr {$yP + 2.435}]
via1 $xm5 $yPg
via1 $xpgc $yPg
hwire m2 $yPg $xpgc $xm5 0.36
via1 $xm6 $yPg
via1 $xs2 $yPg
hwire m2 $yPg $xm6 $xs2 0.36
vwire m1 $xpgc $yNpg $yPg
# ng: M3's drain straight down onto the NMOS gate bar; Ms1's drain to it on the ng track
set xm3d [expr {$xm3 - 4.145}]
vwire m1 $xm3d [expr {$yN + 4.3}] [expr {$yP - 1.9}] 0.23
via1 $xm3d $yPng
set xs1d [expr {$xs1 - 0.645}]
vwire m1 $xs1d [expr {$yPng - 0.18}] [expr {$yP + 1.6}] 0.23
via1 $xs1d $yPng
hwire m2 $yPng $xm3d $xs1d
# x: Ms2 drain (x track) and Ms1 gate to the x trunk, which drops to Ms3's gate
set xs2d [expr {$xs2 - 2.145}]
vwire m1 $xs2d [expr {$yPx - 0.18}] [expr {$yP + 1.6}] 0.23
via1 $xs2d $yPx
via1 $xxc $yPx
hwire m2 $yPx $xs2d $xxc
rect m1 [expr {$xs1 - 0.4}] [expr {$yP + 2.165}] [expr {$xxc + 0.15}] [expr {$yP + 2.395}]
set yjog [expr {$yN + 6.6}]
vwire m1 $xxc $yjog [expr {$yP + 2.395}]
hwire m1 $yjog $xs3 [expr {$xxc + 0.15}] 0.3
vwire m1 $xs3 [expr {$yN - 0.8}] [expr {$yjog + 0.15}]
# outputs: pads on the drains of M5 and M6
via1 [expr {$xm5 - 4.145}] $yPib
via1 [expr {$xm6 - 4.145}] $yPib
# n-tap ring round the PMOS row (n-well over all of it)
ring n [expr {($xL + $xPr)/2}] [expr {$yP + 0.2}] [expr {$xPr - $xL}] 6.4

# ---- ports of bias
set bias_pins [list \
    vdd    1 m1 [expr {$xL - 0.115}] [expr {$yP - 1.0}] [expr {$xL + 0.115}] [expr {$yP + 1.0}] \
    vss    2 m1 [expr {$xL - 0.115}] [expr {$yN + 1.0}] [expr {$xL + 0.115}] [expr {$yN + 3.0}] \
    ib_op  3 m2 [expr {$xm5 - 4.445}] [expr {$yPib - 0.3}] [expr {$xm5 - 3.845}] [expr {$yPib + 0.3}] \
    ib_cmp 4 m2 [expr {$xm6 - 4.445}] [expr {$yPib - 0.3}] [expr {$xm6 - 3.845}] [expr {$yPib + 0.3}] ]
foreach {n i l x1 y1 x2 y2} $bias_pins { pin $n $i $l $x1 $y1 $x2 $y2 }

