# core: Rapdual's drawn analog block (bias + op-amp + comparator), from the kit's Magic
# device generators. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Writes build/core.gds (top cell core; its blocks are the cells "bias" and "opamp").
# Coordinates in um. Every block is its own cell, placed in core.
# Conventions: metal1 runs vertically (device strips, trunks), metal2 horizontally (tracks);
# metal3/metal4 for Cc and for the ib strap between the cells.

# ---------------------------------------------------------------- helpers
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# via1 centred at (x, y), 0.36 um metal1 and metal2 pads round the 0.26 um cut
proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1   [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}]
    rect m2   [expr {$x-0.18}] [expr {$y-0.18}] [expr {$x+0.18}] [expr {$y+0.18}]
}
# vertical wire of width w centred on x; horizontal wire centred on y
proc vwire {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc hwire {layer y x1 x2 {w 0.4}} { rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
# a port: metal under a label, in the cell being edited
proc pin {name idx layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}
# one generator cell; returns {cellname gate_centre_y} (the cell origin is not the gate's centre
# when only one gate contact is drawn)
proc gen {device args} {
    set parent [cellname list window]
    set g [magic::gencell_makecell sky130::$device {*}$args]
    load $g
    box values -1000um -1000um 1000um 1000um
    select area [expr {[string match *nfet* $device] ? "nfet" : "pfet"}]
    set b [select bbox]
    select clear
    load $parent
    return [list $g [expr {([lindex $b 1] + [lindex $b 3]) / 2.0 * 0.005}]]  ;# 0.005 um a unit
}
# place a generated device with its gate centred at (x, y) and name the instance
proc dev {name cell x y} {
    box values 0 0 0 0
    getcell [lindex $cell 0] child 0 0 parent ${x}um [expr {$y - [lindex $cell 1]}]um
    identify $name
}
# a guard ring from the generators' own procedure, centred at (cx, cy), gw x gh between the
# contact centre lines; metal1 (with mcon) on its left and right sides only, so that metal1
# trunks can cross its top and bottom on local interconnect
proc ring {type cx cy gw gh} {
    if {$type eq "p"} {
        set p {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set p {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set p [dict merge $sky130::ruleset $p {viagl 100 viagr 100 full_metal 1}]
    set s [snap]
    snap internal
    tech unlock *
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    sky130::guard_ring $gw $gh $p
    tech revert
    snap $s
}

# via2 (0.28 um cut) and via3 (0.32 um cut) centred at (x, y), with 0.5 um pads round them
proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2   [expr {$x-0.23}] [expr {$y-0.23}] [expr {$x+0.23}] [expr {$y+0.23}]
    rect m3   [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}
proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m3   [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4   [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}
# a net name (not a port) on metal at (x, y), so that the extracted inner nets keep the
# schematic's names
proc lbl {name layer x y} {
    box values [expr {$x-0.05}]um [expr {$y-0.05}]um [expr {$x+0.05}]um [expr {$y+0.05}]um
    label $name c $layer
}
# Unit geometry (gate centred at (x, y), L across, W up; gate contact on top only):
# source/drain strips (metal1) at x -+ (L/2 + 0.03 .. L/2 + 0.26), y -+ W/2; gate contact
# metal1 at y + W/2 + 0.16 .. 0.39 (nfet) or + 0.205 .. 0.435 (pfet), x -+ (L/2 - 0.02).
proc gtop {type W} { expr {$type eq "n" ? $W/2.0 + 0.16 : $W/2.0 + 0.205} }
# metal1 gate bar at the gate-contact level over x1 .. x2
proc gbar {type W y x1 x2} {
    set g [expr {$y + [gtop $type $W]}]
    rect m1 $x1 $g $x2 [expr {$g + 0.23}]
}
# a strip rising into the gate bar above it (diode), and a dummy's gate tied to its source
proc riser {type W x y} {
    rect m1 [expr {$x-0.115}] [expr {$y + $W/2.0 - 0.3}] [expr {$x+0.115}] [expr {$y + [gtop $type $W] + 0.23}]
}
proc dtie {type W L x y} {
    rect m1 [expr {$x + $L/2.0 - 0.1}] [expr {$y + $W/2.0 - 0.1}] [expr {$x + $L/2.0 + 0.26}] \
        [expr {$y + [gtop $type $W] + 0.23}]
}
# strip centres of a unit at x
proc sl {L x} { expr {$x - $L/2.0 - 0.145} }
proc sr {L x} { expr {$x + $L/2.0 + 0.145} }

random seed 1   ;# repeatable GDS
drc off         ;# checked after the run, on the GDS
box values 0 0 0 0

# ================================================================ bias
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

# ================================================================ opamp
# The op-amp cell (vdd vss inp inn out ib). Three bands in one column, bottom to top:
#   the NMOS current sources (eight series stacks of 1.1/20 units) and the buffers M9, M9b,
#   in a substrate ring; the input pair, a cross-coupled quad with dummies, in its own
#   substrate ring; the PMOS mirror with M6 and the PMOS source stacks in one n-well with
#   its n-tap ring. Cc sits right of the lower two bands, under the PMOS source stacks.
# Every net between the bands runs on a metal1 trunk in a channel left of the rings; each
# row's nets leave it leftwards on metal2 tracks, crossing the rings' metal1 sides. All MOS
# have the drain on the left, the source on the right and the gate contact on top.
cellname create opamp
load opamp
box values 0 0 0 0
# channel trunks (metal1, x) and the rings' common left line; pb, a quiet bias net, runs
# between o1 and d1 (their coupling costs phase margin)
set xTo1  1.0
set xTpb  1.7
set xTd1  2.4
set xTtl  3.1
set xTout 3.8
set xOL   5.5

# ---- NMOS band: rows of series stacks, two 1.1/20 units each (row pitch 2.6 um), bottom to
# top M7b M5b M10b Mn Mb M10a M5a M7a: each matched pair (M7, M5, M10) lies symmetric about
# the unit diode Mb and its copy Mn in the middle. Unit 1 (drain, left) and unit 2 (source
# vss, right) joined by a metal1 jumper; the gates (ib) by a bar over each row, all bars
# joined on a local trunk left of the rows. M9 and M9b stand left of the rows, next to the
# channel, which keeps their drains (o1, d1) short.
set yN0 3.0
set Pn 2.6
set x9 [expr {$xOL + 1.9}]           ;# M9 block: its left dummy
set xib [expr {$x9 + 7.6}]           ;# local ib trunk
set xs [expr {$xib + 0.8}]           ;# left gate edge of unit 1
set xvs [expr {$xs + 41.9}]          ;# local vss trunk, right of the rows
set nu [gen sky130_fd_pr__nfet_01v8 w 1.1 l 20 nf 1 guard 0 topc 1 botc 0]
set rows {{XM7b1 XM7b2 m7b out} {XM5b1 XM5b2 m5b tail} {XM10b1 XM10b2 m10b s9b}
          {XMn1 XMn2 mn pb} {XMb1 XMb2 mb ib} {XM10a1 XM10a2 m10a s9}
          {XM5a1 XM5a2 m5a tail} {XM7a1 XM7a2 m7a out}}
for {set k 0} {$k < 8} {incr k} {
    lassign [lindex $rows $k] n1 n2 mid dn
    set y [expr {$yN0 + $Pn*$k}]
    dev $n1 $nu [expr {$xs + 10.0}] $y
    dev $n2 $nu [expr {$xs + 31.0}] $y
    rect m1 [expr {$xs + 20.03}] [expr {$y - 0.115}] [expr {$xs + 20.97}] [expr {$y + 0.115}]
    lbl $mid m1 [expr {$xs + 20.5}] $y
    rect m1 [expr {$xs + 41.03}] [expr {$y - 0.115}] [expr {$xvs + 0.15}] [expr {$y + 0.115}]
    gbar n 1.1 $y [expr {$xib - 0.15}] [expr {$xs + 40.98}]
    set xd [sl 20 [expr {$xs + 10.0}]]
    switch $dn {
        ib      { riser n 1.1 $xd $y }
        s9 - s9b { via1 $xd $y }
        default { set xt [dict get [list out $xTout tail $xTtl pb $xTpb] $dn]
                  via1 $xd $y; via1 $xt $y; hwire m2 $y $xt $xd }
    }
}
set yNtop [expr {$yN0 + 7*$Pn}]
vwire m1 $xib [expr {$yN0 + 0.7}] [expr {$yNtop + 0.94}]
vwire m1 $xvs $yN0 [expr {$yNtop + 0.115}]
lbl ib m1 $xib [expr {$yN0 + 1.3}]

# M9, M9b (16/1) left of the stacks between dummies: D M9 M9b D at 2 um pitch, gates on
# one bar (ib). Their sources meet M10a's and M10b's drains on those rows' metal2 tracks;
# the dummies' strips drop to a vss line below them, tied to the ring's left side.
set y9 [expr {$yN0 + 8.4}]
set u9 [gen sky130_fd_pr__nfet_01v8 w 16 l 1 nf 1 guard 0 topc 1 botc 0]
foreach {n i} {XMDN1 0 XM9 1 XM9b 2 XMDN2 3} { dev $n $u9 [expr {$x9 + 2.0*$i}] $y9 }
foreach i {0 3} {
    set x [expr {$x9 + 2.0*$i}]
    dtie n 16 1 $x $y9
    foreach xx [list [sl 1 $x] [sr 1 $x]] { vwire m1 $xx [expr {$y9 - 8.4}] [expr {$y9 - 7.9}] 0.23 }
}
rect m1 $xOL [expr {$y9 - 8.4}] [expr {$x9 + 6.76}] [expr {$y9 - 8.17}]
set xNR [expr {$xvs + 1.2}]          ;# right ring line
rect m1 $xvs [expr {$yN0 - 0.115}] $xNR [expr {$yN0 + 0.115}]   ;# vss: row 0 jumper to the ring
gbar n 16 $y9 [expr {$x9 + 1.52}] [expr {$x9 + 4.48}]
set yib9 [expr {$yN0 + 6.5*$Pn}]     ;# between rows 6 and 7
vwire m1 [expr {$x9 + 3.0}] [expr {$y9 + 8.16}] [expr {$yib9 + 0.18}]
via1 [expr {$x9 + 3.0}] $yib9
via1 $xib $yib9
hwire m2 $yib9 $xib [expr {$x9 + 3.0}]
# s9: M10a's drain, M9's source, on to Cc's top plate (right); s9b: M10b's drain, M9b's source
set ys9  [expr {$yN0 + 5*$Pn}]
set ys9b [expr {$yN0 + 2*$Pn}]
via1 [sr 1 [expr {$x9 + 2.0}]] $ys9
via1 [sr 1 [expr {$x9 + 4.0}]] $ys9b
hwire m2 $ys9b [sr 1 [expr {$x9 + 4.0}]] [sl 20 [expr {$xs + 10.0}]]
# (s9's track runs on from M9's source to Cc, below)
lbl s9b m2 [expr {$xs + 30}] $ys9b
# M9's drain (o1) and M9b's (d1) to the channel, between rows
set yo9 [expr {$yN0 + 3.5*$Pn}]
set yd9 [expr {$yN0 + 2.5*$Pn}]
via1 [sl 1 [expr {$x9 + 2.0}]] $yo9
via1 [sl 1 [expr {$x9 + 4.0}]] $yd9
via1 $xTo1 $yo9
via1 $xTd1 $yd9
hwire m2 $yo9 $xTo1 [sl 1 [expr {$x9 + 2.0}]]
hwire m2 $yd9 $xTd1 [sl 1 [expr {$x9 + 4.0}]]
# ring
set yNB [expr {$yN0 - 2.0}]
set yNT [expr {$yNtop + 2.1}]
ring p [expr {($xOL + $xNR)/2}] [expr {($yNB + $yNT)/2}] [expr {$xNR - $xOL}] [expr {$yNT - $yNB}]
# ib pin (left edge) and vss pin, between rows
set yibp [expr {$yN0 + 0.5*$Pn}]
via1 $xib $yibp
hwire m2 $yibp 0 $xib
set yvsp [expr {$yN0 + 1.5*$Pn}]
via1 $xOL $yvsp
hwire m2 $yvsp 0 $xOL

# ---- input pair: 2.4/12 units in two rows, in a substrate ring of their own:
#   top row     D M1a M2a D
#   bottom row  D M2b M1b D
# each side's two units on a diagonal (common centroid in x and y), dummies (all on vss) at
# the row ends. Metal2 across each row at the strips: o1 -0.9, tail -0.3, vss +0.3, d1 +0.9
# (o1 and d1 apart);
# gates above it: the left unit's by a via on its contact (+1.475), the right unit's by a
# metal1 stub up to +2.15. inn and inp join the rows on local trunks inside the ring.
set yPB [expr {$yNT + 1.6}]
set yQ0 [expr {$yPB + 2.5}]
set yQ1 [expr {$yQ0 + 4.2}]
set yPT [expr {$yQ1 + 3.4}]
set xq0 [expr {$xOL + 8.5}]
set xinn [expr {$xOL + 1.0}]
set xinp [expr {$xOL + 1.7}]
set xPR [expr {$xq0 + 39.0 + 7.5}]
set qu [gen sky130_fd_pr__nfet_01v8 w 2.4 l 12 nf 1 guard 0 topc 1 botc 0]
set gy {}                            ;# gate track y of inn and inp, per row
foreach y [list $yQ0 $yQ1] names {{XMDQ1 XM2b XM1b XMDQ2} {XMDQ3 XM1a XM2a XMDQ4}} {
    for {set i 0} {$i < 4} {incr i} { dev [lindex $names $i] $qu [expr {$xq0 + 13.0*$i}] $y }
    set tr [dict create o1 [expr {$y - 0.9}] tail [expr {$y - 0.3}] vss [expr {$y + 0.3}] d1 [expr {$y + 0.9}]]
    foreach i {0 3} {
        set x [expr {$xq0 + 13.0*$i}]
        dtie n 2.4 12 $x $y
        via1 [sl 12 $x] [dict get $tr vss]
        via1 [sr 12 $x] [dict get $tr vss]
    }
    foreach i {1 2} {
        set x [expr {$xq0 + 13.0*$i}]
        set m1side [string match XM1* [lindex $names $i]]
        set dn [expr {$m1side ? "d1" : "o1"}]
        set gn [expr {$m1side ? "inn" : "inp"}]
        via1 [sl 12 $x] [dict get $tr $dn]
        via1 [sr 12 $x] [dict get $tr tail]
        hwire m2 [dict get $tr $dn] [set xT[expr {$m1side ? "d1" : "o1"}]] [sl 12 $x]
        via1 [set xT[expr {$m1side ? "d1" : "o1"}]] [dict get $tr $dn]
        set yg [expr {$y + ($i == 1 ? 1.475 : 2.15)}]
        if {$i == 2} { vwire m1 $x [expr {$y + 1.36}] [expr {$yg + 0.18}] }
        via1 $x $yg
        set xt [expr {$gn eq "inn" ? $xinn : $xinp}]
        via1 $xt $yg
        hwire m2 $yg [expr {$i == 1 ? 0 : $xt}] $x     ;# the left unit's gate track is the pin's
        dict lappend gy $gn $yg
    }
    hwire m2 [dict get $tr tail] $xTtl [sr 12 [expr {$xq0 + 26.0}]]
    via1 $xTtl [dict get $tr tail]
    hwire m2 [dict get $tr vss] $xOL [sr 12 [expr {$xq0 + 39.0}]]
    via1 $xOL [dict get $tr vss]
}
foreach n {inn inp} {
    set ys [lsort -real [dict get $gy $n]]
    vwire m1 [set x$n] [expr {[lindex $ys 0] - 0.18}] [expr {[lindex $ys end] + 0.18}]
}
lbl tail m2 [expr {$xq0 + 20}] [expr {$yQ0 - 0.3}]
lbl d1   m2 [expr {$xq0 + 6.5}] [expr {$yQ0 + 0.9}]
lbl o1   m2 [expr {$xq0 + 6.5}] [expr {$yQ0 - 0.9}]
ring p [expr {($xOL + $xPR)/2}] [expr {($yPB + $yPT)/2}] [expr {$xPR - $xOL}] [expr {$yPT - $yPB}]
# the pair's ring to the NMOS ring (left sides)
vwire m1 $xOL [expr {$yNT - 1.0}] [expr {$yPB + 1.0}] 0.23

# ---- PMOS band, one n-well: the mirror row D M3a M4a M4b M3b D M6a M6b M6c M6d D (16/2.5
# units at 3.7 um pitch; mirror A B B A between dummies, M6 beside it in the same row, same
# orientation, at the mirror's current density), then the source stacks (4/20 units, series
# pairs on rows Mpb, Mq, Mp: Mq, their diode, between the matched Mp and Mpb).
# Metal2 across the band: o1 +5.2 (M4 drains, Mp's drain), out +2.0 (M6 drains), pb 0,
# vdd -2.0 (sources), d1 -5.2 (Mpb's drain); the gate bars leave on stubs (d1 +8.9, o1 +10.2).
set yWB [expr {$yPT + 3.4}]
set yP  [expr {$yWB + 9.6}]
set xm0 [expr {$xOL + 3.2}]
set mu [gen sky130_fd_pr__pfet_01v8 w 16 l 2.5 nf 1 guard 0 topc 1 botc 0]
set names {XMDP1 XM3a XM4a XM4b XM3b XMDP2 XM6a XM6b XM6c XM6d XMDP3}
set yo1 [expr {$yP + 5.2}]
set yout [expr {$yP + 2.0}]
set yvdd [expr {$yP - 2.0}]
set yd1 [expr {$yP - 5.2}]
for {set i 0} {$i < 11} {incr i} {
    set x [expr {$xm0 + 3.7*$i}]
    set n [lindex $names $i]
    dev $n $mu $x $yP
    via1 [sr 2.5 $x] $yvdd
    switch -glob $n {
        XMD* { dtie p 16 2.5 $x $yP; via1 [sl 2.5 $x] $yvdd }
        XM3* { riser p 16 [sl 2.5 $x] $yP }
        XM4* { via1 [sl 2.5 $x] $yo1 }
        XM6* { via1 [sl 2.5 $x] $yout }
    }
}
set xm [lmap i {1 2 3 4 6 7 8 9} {expr {$xm0 + 3.7*$i}}]
gbar p 16 $yP [expr {[sl 2.5 [lindex $xm 0]] - 0.115}] [expr {[lindex $xm 3] + 1.23}]   ;# d1
gbar p 16 $yP [expr {[lindex $xm 4] - 1.23}] [expr {[lindex $xm 7] + 1.23}]              ;# o1
set xd1s [expr {[lindex $xm 1] + 1.85}]
set xo1s [expr {[lindex $xm 5] + 1.85}]
vwire m1 $xd1s [expr {$yP + 8.3}] [expr {$yP + 8.9 + 0.18}]
vwire m1 $xo1s [expr {$yP + 8.3}] [expr {$yP + 10.2 + 0.18}]
via1 $xd1s [expr {$yP + 8.9}]
via1 $xo1s [expr {$yP + 10.2}]
via1 $xTd1 [expr {$yP + 8.9}]
via1 $xTo1 [expr {$yP + 10.2}]
hwire m2 [expr {$yP + 8.9}] $xTd1 $xd1s
hwire m2 [expr {$yP + 10.2}] $xTo1 $xo1s
hwire m2 $yvdd 0 [sr 2.5 [expr {$xm0 + 37.0}]]
via1 $xOL $yvdd
hwire m2 $yout $xTout [sl 2.5 [lindex $xm 7]]
via1 $xTout $yout
lbl out m2 [expr {$xm0 + 20}] $yout

set xst [expr {$xm0 + 40.5}]         ;# left gate edge of the stacks' unit 1
set xpb [expr {$xst - 0.8}]          ;# local pb trunk
set xWR [expr {$xst + 42.5}]         ;# right ring line
set su [gen sky130_fd_pr__pfet_01v8 w 4 l 20 nf 1 guard 0 topc 1 botc 0]
foreach y [list $yd1 $yP $yo1] r {{XMpb1 XMpb2 mpb} {XMq1 XMq2 mq} {XMp1 XMp2 mp}} {
    lassign $r n1 n2 mid
    dev $n1 $su [expr {$xst + 10.0}] $y
    dev $n2 $su [expr {$xst + 31.0}] $y
    rect m1 [expr {$xst + 20.03}] [expr {$y - 0.115}] [expr {$xst + 20.97}] [expr {$y + 0.115}]
    lbl $mid m1 [expr {$xst + 20.5}] $y
    rect m1 [expr {$xst + 41.03}] [expr {$y - 0.115}] $xWR [expr {$y + 0.115}]   ;# vdd
    gbar p 4 $y [expr {$xpb - 0.15}] [expr {$xst + 40.98}]
    set xd [sl 20 [expr {$xst + 10.0}]]
    if {$mid eq "mq"} { riser p 4 $xd $y } else { via1 $xd $y }
}
vwire m1 $xpb [expr {$yd1 + 2.2}] [expr {$yo1 + 2.435}]
via1 $xpb $yP
via1 $xTpb $yP
hwire m2 $yP $xTpb $xpb
lbl pb m2 [expr {$xpb - 2}] $yP
set xd [sl 20 [expr {$xst + 10.0}]]
hwire m2 $yo1 $xTo1 $xd
hwire m2 $yd1 $xTd1 $xd
via1 $xTo1 $yo1
via1 $xTd1 $yd1
set yWT [expr {$yP + 11.6}]
ring n [expr {($xOL + $xWR)/2}] [expr {($yWB + $yWT)/2}] [expr {$xWR - $xOL}] [expr {$yWT - $yWB}]

# ---- Cc: cap_mim_m3_1 23.6 x 23.6, right of the pair and the NMOS band. Bottom plate
# (metal3) on out, through a tab up to the out bus between the pair and the n-well; top
# plate (metal4) on s9, from M9's source row through a metal3 island left of the plate.
set yob [expr {$yPT + 1.7}]          ;# out bus
set xisl [expr {$xPR + 2.0}]
set xc [expr {$xisl + 2.5 + 12.73}]  ;# cell origin; its metal3 spans -+12.73, -+12.0 (capm.11: 1.34 um from the island)
set yc [expr {$yob - 1.3 - 12.0}]
set cc [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 23.6 l 23.6]
box values 0 0 0 0
getcell $cc child 0 0 parent ${xc}um ${yc}um
identify XCc
rect m3 [expr {$xc - 5.0}] [expr {$yc + 11.9}] [expr {$xc - 4.4}] [expr {$yob + 0.25}]
via2 [expr {$xc - 4.7}] $yob
hwire m2 $yob 0 [expr {$xc - 4.7}]
via1 $xTout $yob
hwire m2 $ys9 [sr 1 [expr {$x9 + 2.0}]] [expr {$xisl - 0.3}]   ;# over M10a's drain via
via2 [expr {$xisl - 0.3}] $ys9
rect m3 [expr {$xisl - 0.7}] [expr {$ys9 - 0.4}] [expr {$xisl + 0.7}] [expr {$ys9 + 0.4}]
via3 [expr {$xisl + 0.3}] $ys9
rect m4 [expr {$xisl + 0.05}] [expr {$ys9 - 0.3}] [expr {$xc - 12.0}] [expr {$ys9 + 0.3}]
lbl s9 m2 [expr {$xisl - 1.5}] $ys9

# ---- channel trunks
vwire m1 $xTo1  [expr {$yo9 - 0.18}] [expr {$yP + 10.2 + 0.18}]
vwire m1 $xTd1  [expr {$yd9 - 0.18}] [expr {$yP + 8.9 + 0.18}]
vwire m1 $xTtl  [expr {$yN0 + $Pn - 0.18}] [expr {$yQ1 - 0.3 + 0.18}]
vwire m1 $xTout [expr {$yN0 - 0.18}] [expr {$yout + 0.18}]
vwire m1 $xTpb  [expr {$yN0 + 3*$Pn - 0.18}] [expr {$yP + 0.18}]

# ---- ports, on metal2 at the left edge
set op_pins [list \
    vdd 1 $yvdd  vss 2 $yvsp  inp 3 [lindex [dict get $gy inp] 0] \
    inn 4 [lindex [dict get $gy inn] end]  out 5 $yob  ib 6 $yibp]
foreach {n i y} $op_pins { pin $n $i m2 0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}] }

# ================================================================ comparator
# Not drawn yet. Its own cell "comparator", drawn the same way: preamp pair common-centroid
# with dummies, latch and SR gates as plain rows. In core it goes above the bias (room about
# 75 x 40 um: x 0 .. 75, y 25 .. 65), next to the op-amp's left edge, where the op-amp's out
# (y 36.7) and inp = vcm (y 28.875) pins are; its ib pad to the bias's ib_cmp pad (x 38.45,
# y 20.45), which can leave upwards on metal2.

# ================================================================ core
# bias at the origin, the op-amp right of it (its pins face the bias and the comparator),
# the comparator above the bias (room: x 0 .. 75, y 25 .. 65, next to the op-amp's out and
# inp pins). Core-level straps: ib_op to the op-amp's ib on metal3 (up out of the bias, along
# its top at y = 24, down the gap), vss on metal2 (bias NMOS ring to the op-amp's vss pin),
# vdd on metal2/metal1 (bias PMOS vdd track, up the gap to the op-amp's vdd pin).
# ib_cmp is free to leave its pad upwards on metal2 (x = 38.45), crossing the metal3 strap.
cellname create core
load core
box values 0 0 0 0
getcell bias child 0 0 parent 0 0
identify xbias
set xo 78.0                          ;# op-amp origin (its y = 0 is core's)
box values 0 0 0 0
getcell opamp child 0 0 parent ${xo}um 0
identify xop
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
# (comparator: getcell comparator here; its ib pad to the bias's ib_cmp pad, its inp to out,
# its inn to vcm, its clk and out pins become core's clk and cmp)
# core's ports so far: vdd vss at the bias's, vcm vg out at the op-amp's, ib_cmp at the bias's
set core_pins [concat [lrange $bias_pins 0 13] [list \
    vcm 3 m2 $xo [expr {$opy(inp) - 0.2}] [expr {$xo + 0.6}] [expr {$opy(inp) + 0.2}] \
    vg  4 m2 $xo [expr {$opy(inn) - 0.2}] [expr {$xo + 0.6}] [expr {$opy(inn) + 0.2}] \
    out 5 m2 $xo [expr {$opy(out) - 0.2}] [expr {$xo + 0.6}] [expr {$opy(out) + 0.2}] \
    ib_cmp 6] [lrange $bias_pins 23 end]]
foreach {n i l x1 y1 x2 y2} $core_pins { pin $n $i $l $x1 $y1 $x2 $y2 }

# ================================================================ output
# One GDS a run: a second 'gds write' in the same Magic session drops the poly resistor
# implant (RPM, 86/20) and turns res_high_po into res_generic_po.
file mkdir build
load core
gds write build/core.gds
# GDS generation reports layers it could not build (e.g. cuts with no room) as feedback
if {[feedback count] > 0} {
    puts stderr "core.tcl: [feedback count] problems in GDS output"
    exit 1
}
quit -noprompt
