# core: Rapdual's drawn analog block (bias + op-amp + comparator + its input filter), from the
# kit's Magic device generators. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Writes build/core.gds (top cell core; its blocks are the cells "bias", "opamp",
# "comparator", the last with its input pair "cmp_pair" and its loads "cmp_rload", and
# "cmpfilt", the comparator's input filter).
# Coordinates in um. Every block is its own cell, placed in core.
# Conventions: metal1 runs vertically (device strips, trunks), metal2 horizontally (tracks);
# metal3/metal4 for Cc and for the ib strap between the cells; in the comparator metal3
# verticals between its rows and blocks, metal4 from its MIMs and for clkb.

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
# The comparator cell (vdd vss inp inn clk out ib), drawn in core's coordinates (placed at the
# origin) in the room above the bias and left of the op-amp, its loads over the op-amp's top.
# Everything that carries the decision is a mirror image about one vertical axis (x = 34.0):
#   - the input pair (cell cmp_pair, turned by 90 degrees) at the bottom, its xa and xb trunks
#     mirror images along its top, its gate pins at its right end, 20 um from the op-amp's
#     out and inp pins;
#   - the latch block above it: one substrate ring with the tail units (left), the StrongARM
#     NMOS with Ia/Ib and the logic NMOS (right) on one row, one n-well with the precharge
#     switches, Ms5/Ms6 and the logic PMOS on one row above; NMOS gate contacts on top and
#     PMOS gate contacts at the bottom, so that the gates shared by a column join straight
#     across the channel between; the StrongARM, Ia and Ib as two mirror halves;
#   - the load resistors (cell cmp_rload, turned) above the latch block, their exits on the
#     axis; Ca and Cb (MIM) over their left end, either side of the axis.
# Wiring: metal2 tracks along each row (source/drain levels below the NMOS row and above the
# PMOS row, gate levels in the channel between), metal3 verticals between levels and blocks,
# metal4 from the MIM top plates and for clkb. vdd and vss come up the left edge on metal3
# (x = 0, 0.8).

# ---- load resistors: 18 bars of res_high_po_0p35, l = 100, at 0.83 um pitch in one substrate
# ring (mcon on the two end sides, which do not meet); bars 0 and 17 are dummies with both ends
# on the ring (vss), so that every load bar has a bar on each side. Bars 1 .. 16 in the order
# A B B A  A B B A  A B B A  A B B A (A = Ra, B = Rb): both loads have their centroid in the
# middle and the same neighbours. Straps: an A-A or B-B pair that are neighbours on metal1,
# a pair with two bars between on metal2 (jumps at the bottom ends are B's, at the top A's, so
# they never cross). vdd enters bars 1 (A) and 2 (B) at the bottom; xa leaves bar 16, xb bar 15,
# also at the bottom, on metal2 out of the ring's right side.
cellname create cmp_rload
load cmp_rload
box values 0 0 0 0
set rr [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l 100 nx 18 guard 1 viagb 100 viagt 100]
getcell $rr child 0 0 parent 0 0
identify XR
proc rbx {i} { expr {($i - 8.5) * 0.83} }
# metal1 strap over the end pads of bars i and j (neighbours) at end s (+1 top, -1 bottom)
proc rpair {i j s} {
    set y1 [expr {$s > 0 ? 50.2 : -51.8}]
    rect m1 [expr {[rbx $i] - 0.125}] $y1 [expr {[rbx $j] + 0.125}] [expr {$y1 + 1.6}]
}
# metal2 jump from bar i to bar j at end s
proc rjump {i j s} {
    set y [expr {$s * 51.0}]
    via1 [rbx $i] $y
    via1 [rbx $j] $y
    hwire m2 $y [rbx $i] [rbx $j] 0.36
}
foreach i {0 17} {                       ;# dummies: both ends to the ring
    rect m1 [expr {[rbx $i] - 0.125}] 51.9 [expr {[rbx $i] + 0.125}] 52.6
    rect m1 [expr {[rbx $i] - 0.125}] -52.6 [expr {[rbx $i] + 0.125}] -51.9
}
# Ra: vdd -1b- 1t=4t (ra1) -4b=5b (ra2) -5t=8t (ra3) -8b=9b (ra4) -9t=12t (ra5) -12b=13b (ra6)
#     -13t=16t (ra7) -16b: xa.  Rb: vdd -2b- 2t=3t (rb1) -3b=6b (rb2) -6t=7t (rb3) -7b=10b (rb4)
#     -10t=11t (rb5) -11b=14b (rb6) -14t=15t (rb7) -15b: xb
set rlabels {}                           ;# inner nodes: name, layer, x, y (placed in comparator)
foreach {i j} {1 4  5 8  9 12  13 16} n {ra1 ra3 ra5 ra7} {
    rjump $i $j 1
    lappend rlabels $n m2 [expr {([rbx $i] + [rbx $j]) / 2}] 51.0
}
foreach {i j} {2 3  6 7  10 11  14 15} n {rb1 rb3 rb5 rb7} {
    rpair $i $j 1
    lappend rlabels $n m1 [expr {([rbx $i] + [rbx $j]) / 2}] 51.0
}
foreach {i j} {4 5  8 9  12 13} n {ra2 ra4 ra6} {
    rpair $i $j -1
    lappend rlabels $n m1 [expr {([rbx $i] + [rbx $j]) / 2}] -51.0
}
foreach {i j} {3 6  7 10  11 14} n {rb2 rb4 rb6} {
    rjump $i $j -1
    lappend rlabels $n m2 [expr {([rbx $i] + [rbx $j]) / 2}] -51.0
}
rpair 1 2 -1                             ;# vdd: bars 1 and 2, out past the bottom side
via1 [rbx 1] -51.0
vwire m2 [rbx 1] -54.6 -51.0
lbl vdd m2 [rbx 1] -53.5
via1 [rbx 16] -50.4                      ;# xa, xb: out of the ring's right side
hwire m2 -50.4 [rbx 16] 8.8 0.3
via1 [rbx 15] -51.6
hwire m2 -51.6 [rbx 15] 8.8 0.3
lbl xa m2 7.5 -50.4
lbl xb m2 7.5 -51.6

# ---- the input pair: 20/2 units in two rows in a substrate ring of their own, drawn upright
# and placed turned (its left side on top):
#   top row     D M1a M2a D
#   bottom row  D M2b M1b D
# each side's two units on a diagonal (common centroid), dummies (all on vss) at the row ends.
# Metal2 across each row at the strips, about the gate centre: bottom row tail -6, vss -2,
# xb +2, xa +6; top row xb -6, xa -2, vss +2, tail +6: xa and xb meet their trunks near the
# middle of the pair, so both trunks are short and equally long (13.8 um). The left unit's gate by a via on its contact (+10.275), the right unit's by a metal1 stub
# (+10.95). inp and inn join the rows on two trunks inside the ring, which run on past its top
# side as the pins; xa, tail and xb on trunks left of the ring.
cellname create cmp_pair
load cmp_pair
box values 0 0 0 0
set cq(xa) -2.6
set cq(tail) -1.9
set cq(xb) -1.2
set cq(inn) 1.0
set cq(inp) 1.7
set xq0 3.5
set yQ0 11.3
set yQ1 [expr {$yQ0 + 21.8}]
set xQR [expr {$xq0 + 11.0}]
set yQT [expr {$yQ1 + 12.2}]
set qu [gen sky130_fd_pr__nfet_01v8 w 20 l 2 nf 1 guard 0 topc 1 botc 0]
set qgy {}
foreach y [list $yQ0 $yQ1] names {{XMDQ1 XM2b XM1b XMDQ2} {XMDQ3 XM1a XM2a XMDQ4}} {
    for {set i 0} {$i < 4} {incr i} { dev [lindex $names $i] $qu [expr {$xq0 + 3.0*$i}] $y }
    if {$y == $yQ0} { set of {tail -6 vss -2 xb 2 xa 6} } else { set of {xb -6 xa -2 vss 2 tail 6} }
    set tr [dict map {n o} $of { expr {$y + $o} }]
    foreach i {0 3} {
        set x [expr {$xq0 + 3.0*$i}]
        dtie n 20 2 $x $y
        via1 [sl 2 $x] [dict get $tr vss]
        via1 [sr 2 $x] [dict get $tr vss]
    }
    foreach i {1 2} {
        set x [expr {$xq0 + 3.0*$i}]
        set m1side [string match XM1* [lindex $names $i]]
        set dn [expr {$m1side ? "xa" : "xb"}]
        set gn [expr {$m1side ? "inp" : "inn"}]
        via1 [sl 2 $x] [dict get $tr $dn]
        via1 [sr 2 $x] [dict get $tr tail]
        hwire m2 [dict get $tr $dn] $cq($dn) [sl 2 $x] 0.36
        via1 $cq($dn) [dict get $tr $dn]
        set yg [expr {$y + ($i == 1 ? 10.275 : 10.95)}]
        if {$i == 2} { vwire m1 $x [expr {$y + 10.2}] [expr {$yg + 0.18}] 0.23 }
        via1 $x $yg
        via1 $cq($gn) $yg
        hwire m2 $yg $cq($gn) $x 0.36
        dict lappend qgy $gn $yg
    }
    hwire m2 [dict get $tr tail] $cq(tail) [sr 2 [expr {$xq0 + 6.0}]] 0.36
    via1 $cq(tail) [dict get $tr tail]
    hwire m2 [dict get $tr vss] 0 [sr 2 [expr {$xq0 + 9.0}]] 0.36
    via1 0 [dict get $tr vss]
}
# inn and inp trunks, on past the ring's top side (the pins)
vwire m1 $cq(inn) [expr {[lindex [lsort -real [dict get $qgy inn]] 0] - 0.18}] [expr {$yQT + 0.6}]
vwire m1 $cq(inp) [expr {[lindex [lsort -real [dict get $qgy inp]] 0] - 0.18}] [expr {$yQT + 1.6}]
# each trunk over its own tracks only
foreach n {xa tail xb} y1 {6 -6 2} y2 {-2 6 -6} {
    vwire m1 $cq($n) [expr {$yQ0 + $y1 - 0.3}] [expr {$yQ1 + $y2 + 0.3}]
    lbl $n m1 $cq($n) [expr {$yQ0 + $y1}]
}
foreach n {inn inp} { lbl $n m1 $cq($n) [expr {$yQT - 1.0}] }
ring p [expr {$xQR / 2}] [expr {$yQT / 2}] $xQR $yQT

# ---- the comparator cell
cellname create comparator
load comparator
box values 0 0 0 0
# pair: upright (x, y) lands at (xP + y, yP - x): its ring spans x 11.8 .. 57.1, y 25.8 .. 40.2;
# trunks xb, tail, xa at y 41.4, 42.1, 42.8, xa's and xb's mirror images about the latch's
# axis (x 34.0); pins inn at y 39.2, inp at y 38.5, at its right end
set xP 11.8
set yP 40.2
getcell cmp_pair 90 child 0 0 parent ${xP}um ${yP}um
identify xpair
# resistors: upright (x, y) lands at (xR + y, yR - x); their left end over the latch's axis,
# the xa and xb exits at x 34.0 -+ 0.6, so that xa and xb drop straight down to the latch and
# the pair
set xR 85.0
set yR 71.7
getcell cmp_rload 90 child 0 0 parent ${xR}um ${yR}um
identify xrload
foreach {n l x y} $rlabels { lbl $n $l [expr {$xR + $y}] [expr {$yR - $x}] }

# ---- latch block. NMOS diffusion tops at yNt (gate contacts above), PMOS diffusion bottoms at
# yPb (gate contacts below). The StrongARM is drawn as two mirror halves about the axis xs
# (side 1: d1, o1, Ms1, Ms3, Ms5, Mr1, Mr3, Ia on the left; side 2 mirrored on the right), so
# that d1/d2, o1/o2 and xa/xb see the same wiring: a first cut with the matched pairs
# interleaved (A B B A) put d1 and d2, o1 and o2 on tracks of different lengths and
# neighbours, and decided +1 mV wrongly. Levels (metal2 tracks): below the
# NMOS row t1 vss, t2 s, t3 d (d1 left, d2 right), t4 o, t5 o1b/o2b, t6 o1b on to the logic;
# channel c1 clkb, c2 o1 across to side 2's gates, c4 o2 across to side 1's, c5 clkb (c1 and
# c5 alike, so that o1 and o2 have the same neighbours); above the PMOS row p1 vdd, p2 o,
# p3 d and the logic outputs. The tail units and the logic have local levels under their
# short diffusions.
set yNt 52.2
set yPb [expr {$yNt + 4.75}]
foreach k {1 2 3 4 5 6} {
    set t$k [expr {$yNt - 4.0 - 0.6*$k}]
    set c$k [expr {$yNt + 0.3 + 0.6*$k}]
}
foreach k {1 2 3} { set p$k [expr {$yPb + 1.0 + 0.6*$k}] }
set xNL 1.8                              ;# NMOS ring, left line
set xRR 60.7                             ;# both rings, right line
set xPL 22.0                             ;# PMOS ring, left line
# a strip (centre x) of an NMOS unit W wide run down to level lv, or of a PMOS unit up to lv
proc nto {x W lv} {
    rect m1 [expr {$x-0.115}] [expr {$lv-0.18}] [expr {$x+0.115}] [expr {$::yNt - $W + 0.1}]
    via1 $x $lv
}
proc pto {x W lv} {
    rect m1 [expr {$x-0.115}] [expr {$::yPb + $W - 0.1}] [expr {$x+0.115}] [expr {$lv+0.18}]
    via1 $x $lv
}
# gate stubs: an NMOS gate up to level lv, a PMOS gate down to lv, a gate column N to P
proc nup {x lv} { rect m1 [expr {$x-0.115}] [expr {$::yNt+0.2}] [expr {$x+0.115}] [expr {$lv+0.18}]; via1 $x $lv }
proc pdn {x lv} { rect m1 [expr {$x-0.115}] [expr {$lv-0.18}] [expr {$x+0.115}] [expr {$::yPb-0.25}]; via1 $x $lv }
proc gcol {x} { rect m1 [expr {$x-0.115}] [expr {$::yNt+0.2}] [expr {$x+0.115}] [expr {$::yPb-0.25}] }
# gate bars at the NMOS / PMOS contact level
proc nbar {x1 x2} { rect m1 $x1 [expr {$::yNt+0.16}] $x2 [expr {$::yNt+0.39}] }
proc pbar {x1 x2} { rect m1 $x1 [expr {$::yPb-0.435}] $x2 [expr {$::yPb-0.205}] }
# a metal2 track at level y over x1 .. x2 (ends covering the vias there)
proc trk {y x1 x2} { hwire m2 $y [expr {min($x1,$x2)-0.18}] [expr {max($x1,$x2)+0.18}] 0.3 }
# a metal3 vertical at x over y1 .. y2, with via2 at each level in the list
proc m3v {x y1 y2 lvs {w 0.3}} {
    vwire m3 $x [expr {$y1-0.25}] [expr {$y2+0.25}] $w
    foreach y $lvs { via2 $x $y }
}
proc nunit {name cell x W} { dev $name $cell $x [expr {$::yNt - $W/2.0}] }
proc punit {name cell x W} { dev $name $cell $x [expr {$::yPb + $W/2.0}] }

# tail and ib units (1/4): Mt1 Mt2 Mib Mt3 at 5 um pitch, gates on one bar (ib), Mib's drain
# up into it; drains (tail) and sources (vss) on local levels under the row
set ut [gen sky130_fd_pr__nfet_01v8 w 1 l 4 nf 1 guard 0 topc 1 botc 0]
set lvss [expr {$yNt - 1.6}]
set ltail [expr {$yNt - 2.2}]
foreach n {XMt1 XMt2 XMib XMt3} k {0 1 2 3} {
    set x [expr {$xNL + 3.4 + 5.0*$k}]
    nunit $n $ut $x 1
    nto [sr 4 $x] 1 $lvss
    if {$n eq "XMib"} {
        rect m1 [expr {[sl 4 $x]-0.115}] [expr {$yNt-0.3}] [expr {[sl 4 $x]+0.115}] [expr {$yNt+0.39}]
    } else { nto [sl 4 $x] 1 $ltail }
}
nbar [expr {$xNL + 3.4 - 1.98}] [expr {$xNL + 18.4 + 1.98}]
trk $lvss 0.8 [sr 4 [expr {$xNL + 18.4}]]
via1 $xNL $lvss
via2 0.8 $lvss
trk $ltail [sl 4 [expr {$xNL + 3.4}]] 19.0
lbl tail m2 12.0 $ltail
# ib arrives on metal3 at x 21.5 from below; via2 under the bar, via1 onto it
set xib 21.5
vwire m2 $xib [expr {$yNt-0.35}] [expr {$yNt+0.275}] 0.36
via1 $xib [expr {$yNt+0.275}]

# StrongARM: unit k (k = 1 .. 5) of a half at xs -+ 1.7 k; Ms0 on the axis (its drain s on the
# left strip). NMOS: k 1 Ms1b/Ms2b (4/0.5; inner strip s, outer d), 2 Ms1a/Ms2a (inner d,
# outer s), 3 Ms3b/Ms4b (2/0.5; inner d, outer o), 4 Ms3a/Ms4a (inner o, outer d), 5 dummy.
# PMOS over them: k 1 Mr1/Mr2 (0.42/0.35; inner vdd, outer o), 2 Mr3/Mr4 (inner vdd, outer d),
# 3 Ms5b/Ms6b (1/0.5; inner vdd, outer o), 4 Ms5a/Ms6a (inner o, outer vdd), 5 dummy.
# Buffers Ia/Ib at xs -+ 10.4 (inner strip supply, outer output). Ms3 under Ms5 (gates o2),
# Ms4 under Ms6 (o1): each gate is one straight metal1 column.
set xs 34.0
proc ax {sg d} { expr {$::xs + $sg*$d} }
set x0 $xs
nunit XMs0 [gen sky130_fd_pr__nfet_01v8 w 2 l 0.3 nf 1 guard 0 topc 1 botc 0] $x0 2
nto [sl 0.3 $x0] 2 $t2
nto [sr 0.3 $x0] 2 $t1
set u12 [gen sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 1 guard 0 topc 1 botc 0]
set u34 [gen sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 guard 0 topc 1 botc 0]
set u56 [gen sky130_fd_pr__pfet_01v8 w 1 l 0.5 nf 1 guard 0 topc 0 botc 1]
set ur [gen sky130_fd_pr__pfet_01v8 w 0.42 l 0.35 nf 1 guard 0 topc 0 botc 1]
set un [gen sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
set up [gen sky130_fd_pr__pfet_01v8 w 0.84 l 0.35 nf 1 guard 0 topc 0 botc 1]
set xbuf 10.4
foreach sg {-1 1} side {1 2} {
    if {$side == 1} {
        set N {XMs1b XMs1a XMs3b XMs3a XMDL1}; set P {XMr1 XMr3 XMs5b XMs5a XMDP1}
        set d d1; set o o1; set B {XIa_n XIa_p}; set ob o1b
    } else {
        set N {XMs2b XMs2a XMs4b XMs4a XMDL2}; set P {XMr2 XMr4 XMs6b XMs6a XMDP2}
        set d d2; set o o2; set B {XIb_n XIb_p}; set ob o2b
    }
    # NMOS: nets of the (inner, outer) strips and their levels
    foreach n $N k {1 2 3 4 5} W {4 4 2 2 2} lv [list [list $t2 $t3] [list $t3 $t2] \
            [list $t3 $t4] [list $t4 $t3] [list $t1 $t1]] {
        set x [ax $sg [expr {1.7*$k}]]
        nunit $n [expr {$W == 4 ? $u12 : $u34}] $x $W
        nto [ax $sg [expr {1.7*$k - 0.395}]] $W [lindex $lv 0]
        nto [ax $sg [expr {1.7*$k + 0.395}]] $W [lindex $lv 1]
    }
    rect m1 [expr {min([ax $sg 8.65], [ax $sg 9.01])}] [expr {$yNt-0.1}] \
            [expr {max([ax $sg 8.65], [ax $sg 9.01])}] [expr {$yNt+0.39}]       ;# dummy gate to its outer strip
    foreach n $P k {1 2 3 4 5} W {0.42 0.42 1 1 1} L {0.35 0.35 0.5 0.5 0.5} \
            lv [list [list $p1 $p2] [list $p1 $p3] [list $p1 $p2] [list $p2 $p1] [list $p1 $p1]] {
        set x [ax $sg [expr {1.7*$k}]]
        punit $n [expr {$W == 1 ? $u56 : $ur}] $x $W
        pto [ax $sg [expr {1.7*$k - $L/2.0 - 0.145}]] $W [lindex $lv 0]
        pto [ax $sg [expr {1.7*$k + $L/2.0 + 0.145}]] $W [lindex $lv 1]
    }
    rect m1 [expr {min([ax $sg 8.65], [ax $sg 9.01])}] [expr {$yPb-0.435}] \
            [expr {max([ax $sg 8.65], [ax $sg 9.01])}] [expr {$yPb+0.1}]
    # gates: Ms1/Ms2 bar (xb / xa), Ms3/Ms5 and Ms4/Ms6 columns and bars (the other side's o),
    # the precharge gates down to c5 (k 2) and c1 (k 1, which joins c5 to c1)
    foreach {k1 k2} {1 2 3 4} {
        nbar [expr {min([ax $sg [expr {1.7*$k1}]], [ax $sg [expr {1.7*$k2}]]) - 0.23}] \
             [expr {max([ax $sg [expr {1.7*$k1}]], [ax $sg [expr {1.7*$k2}]]) + 0.23}]
    }
    pbar [expr {min([ax $sg 5.1], [ax $sg 6.8]) - 0.23}] [expr {max([ax $sg 5.1], [ax $sg 6.8]) + 0.23}]
    gcol [ax $sg 5.1]
    gcol [ax $sg 6.8]
    pdn [ax $sg 1.7] $c1
    via1 [ax $sg 1.7] $c5
    pdn [ax $sg 3.4] $c5
    # tracks of the half: d on t3, o on t4 and p2, d of Mr3/Mr4 on p3
    trk $t3 [ax $sg 2.095] [ax $sg 7.195]
    trk $t4 [ax $sg 4.25] [ax $sg 6.405]
    trk $p2 [ax $sg 2.02] [ax $sg 6.405]
    trk $p3 [ax $sg 3.72] [ax $sg 5.95]
    m3v [ax $sg 5.95] $t3 $p3 [list $t3 $p3]                   ;# d
    m3v [ax $sg 4.25] $t4 $p2 [list $t4 [expr {$side == 1 ? $c2 : $c4}] $p2]   ;# o
    lbl $d m2 [ax $sg 6.6] $t3
    lbl $o m2 [ax $sg 5.8] $t4
    # o across the axis to the other half's gate columns (o1 on c2, o2 on c4), on to the buffer
    set lc [expr {$side == 1 ? $c2 : $c4}]
    trk $lc [ax $sg $xbuf] [ax $sg -5.1]
    via1 [ax $sg -5.1] $lc
    via1 [ax $sg $xbuf] $lc
    # buffer (o -> ob): NMOS inner strip vss (t1), outer ob (t5); PMOS inner vdd, outer ob (p3)
    set x [ax $sg $xbuf]
    nunit [lindex $B 0] $un $x 0.42
    punit [lindex $B 1] $up $x 0.84
    gcol $x
    nto [ax $sg [expr {$xbuf - 0.22}]] 0.42 $t1
    nto [ax $sg [expr {$xbuf + 0.22}]] 0.42 $t5
    pto [ax $sg [expr {$xbuf - 0.32}]] 0.84 $p1
    pto [ax $sg [expr {$xbuf + 0.32}]] 0.84 $p3
    set xob [ax $sg [expr {$xbuf + 0.95}]]
    trk $t5 [ax $sg [expr {$xbuf + 0.22}]] $xob
    trk $p3 [ax $sg [expr {$xbuf + 0.32}]] $xob
    set lvs [list $t5 $p3]
    lappend lvs [expr {$side == 1 ? $t6 : $c2}]      ;# o1b on along t6, o2b along c2 to Na1
    m3v $xob $t6 $p3 $lvs 0.5                    ;# 0.5 wide: its via2s at t5 and t6 are 0.6 apart
    set xo3($ob) $xob
    lbl $ob m2 $xob $t5
}
# shared: s on t2, vss on t1, clkb on c1 and c5 (alike about the axis), Ms0's gate to c1
trk $t2 [ax -1 3.795] [ax 1 3.795]
lbl s m2 [ax 1 3.0] $t2
nup $x0 $c1
trk $c1 [ax -1 3.4] [ax 1 3.4]
trk $c5 [ax -1 3.4] [ax 1 3.4]
lbl clkb m2 [ax 1 2.5] $c5
set xxa [ax 1 2.55]
set xxb [ax -1 2.55]
foreach xv [list $xxa $xxb] {                    ;# the Ms2 (xa) and Ms1 (xb) gate bars
    vwire m2 $xv [expr {$yNt-0.35}] [expr {$yNt+0.275}] 0.36
    via1 $xv [expr {$yNt+0.275}]
}

# tail units' vss and the StrongARM's vss on t1, from the ring's left side
trk $t1 $xNL [ax 1 [expr {$xbuf - 0.22}]]
via1 $xNL $t1

# logic right of Ib: seven CMOS columns at 1.9 um pitch, NMOS 0.42/0.15 (drain left, source
# vss) under PMOS 0.84/0.35, each column's gates joined straight across the channel:
#   Mci (clk -> clkb), Na1, Na2 (q = nor(o2b, qb); PMOS in series over na), Nb1, Nb2
#   (qb = nor(o1b, q); over nb), Bo1 (q -> ob), Bo2 (ob -> out)
# Outputs go from the NMOS drain level (lo) to the PMOS level p3 on a metal3 vertical just
# left of their column; gate inputs reach the columns on channel levels.
set lo [expr {$yNt - 1.8}]
set lss [expr {$yNt - 1.2}]
set xl0 47.5
set cols {
    {XMci_n XMci_p clkb vdd} {XNa_n1 XNa_p1 na vdd} {XNa_n2 XNa_p2 q na}
    {XNb_n1 XNb_p1 nb vdd} {XNb_n2 XNb_p2 qb nb} {XBo1_n XBo1_p ob vdd} {XBo2_n XBo2_p out vdd}}
for {set k 0} {$k < 7} {incr k} {
    set x [expr {$xl0 + 1.9*$k}]
    set xlc($k) $x
    lassign [lindex $cols $k] nn pn pd ps
    nunit $nn $un $x 0.42
    punit $pn $up $x 0.84
    gcol $x
    nto [sl 0.15 $x] 0.42 $lo
    nto [sr 0.15 $x] 0.42 $lss
    pto [sl 0.35 $x] 0.84 [expr {$pd in {na nb} ? $p2 : $p3}]
    pto [sr 0.35 $x] 0.84 [expr {$ps eq "vdd" ? $p1 : $p2}]
}
trk $lss [sr 0.15 $xlc(0)] $xRR
via1 $xRR $lss
trk $p2 [sl 0.35 $xlc(1)] [sr 0.35 $xlc(2)]       ;# na
trk $p2 [sl 0.35 $xlc(3)] [sr 0.35 $xlc(4)]       ;# nb
lbl na m2 [expr {$xlc(1) + 0.95}] $p2
lbl nb m2 [expr {$xlc(3) + 0.95}] $p2
# output verticals: net, NMOS drains joined on lo, the column whose PMOS drain it is; and the
# gate inputs: net, channel level, columns
set outs {clkb {0} 0  q {1 2} 2  qb {3 4} 4  ob {5} 5  out {6} 6}
set gin [list o2b $c2 {1}  qb $c1 {2}  o1b $c3 {3}  q $c4 {4 5}  ob $c5 {6}]
set xo3(o1b) [expr {$xlc(3) - 0.95}]            ;# o1b comes in on t6, up on its own vertical
foreach {n kN kP} $outs {
    set xm [expr {$xlc($kP) - 0.95}]
    set xo3($n) $xm
    set xx [list $xm]
    foreach k $kN { lappend xx [sl 0.15 $xlc($k)] }
    trk $lo [tcl::mathfunc::min {*}$xx] [tcl::mathfunc::max {*}$xx]
    trk $p3 $xm [sl 0.35 $xlc($kP)]
    lbl $n m2 $xm $lo
}
foreach {n lv ks} $gin {
    set xx [list $xo3($n)]
    foreach k $ks { via1 $xlc($k) $lv; lappend xx $xlc($k) }
    trk $lv [tcl::mathfunc::min {*}$xx] [tcl::mathfunc::max {*}$xx]
}
foreach {n kN kP} $outs {
    set lvs [list $lo $p3]
    foreach {gn lv ks} $gin { if {$gn eq $n} { lappend lvs $lv } }
    m3v $xo3($n) $lo $p3 $lvs
}
trk $t6 $xo3(o1b) [ax -1 [expr {$xbuf + 0.95}]]
m3v $xo3(o1b) $t6 $c3 [list $t6 $c3]
# clkb: from the clock inverter's vertical up to metal4 over the PMOS ring's top, along it
# (a line symmetric about the axis), down the axis on metal3 to c5
set ycl4 61.2
via3 $xo3(clkb) $ycl4
vwire m3 $xo3(clkb) $p3 [expr {$ycl4 + 0.25}]
hwire m4 $ycl4 [ax -1 16.0] [ax 1 16.0] 0.3
via3 $xs $ycl4
m3v $xs $c5 $ycl4 [list $c5]

# rings: substrate ring round the NMOS row, n-tap ring (with its n-well) round the PMOS row
set yNB [expr {$yNt - 8.4}]
set yNT [expr {$yNt + 1.4}]
set yPB [expr {$yNt + 3.75}]
set yPT [expr {$yNt + 8.95}]
ring p [expr {($xNL + $xRR)/2}] [expr {($yNB + $yNT)/2}] [expr {$xRR - $xNL}] [expr {$yNT - $yNB}]
ring n [expr {($xPL + $xRR)/2}] [expr {($yPB + $yPT)/2}] [expr {$xRR - $xPL}] [expr {$yPT - $yPB}]
trk $p1 0 $xRR                                  ;# vdd from the left edge, on to the loads (x 20)
via1 $xPL $p1
via1 $xRR $p1
via2 0 $p1
via2 20.0 $p1

# ---- MIMs Ca (x 40.0) and Cb (x 28.0, drawn mirrored) over the loads' left end, mirror images
# about the axis: bottom plates (metal3) joined across it, on vss through the loads' ring (its
# left side, metal1 at x 32.355); top plates (metal4) down to via3 on the tops of the xa and xb
# verticals
# 3.6 x 3.6 um: the drawn wiring of xa and xb (22.4 fF each) makes up the rest of Cx. Centres
# sit 0.57 um in and down from the places a 4.74 um cap had, so the edges the straps meet stay put.
set ycx 70.0
set cx [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3.6 l 3.6]
foreach n {XCa XCb} x {39.43 28.57} o {0 h} {
    box values 0 0 0 0
    getcell $cx $o child 0 0 parent ${x}um [expr {$ycx - 0.57}]um
    identify $n
}
hwire m3 $ycx 31.2 36.8 0.6
set yx3 62.4                                     ;# tops of the xa and xb verticals
set xrl [expr {$xR - 52.645}]                    ;# the loads' ring, left side
via1 $xrl 69.2                                   ;# via2 inside the plates' join (capm.11)
rect m2 [expr {$xrl - 0.23}] 69.02 [expr {$xrl + 0.23}] 70.23
via2 $xrl $ycx
# xa and xb: down from the loads' exits (metal2 at x 34.6, 33.4) past the latch row to the
# pair's trunks, and from the MIMs on metal4
foreach xv [list $xxa $xxb] xe [list [expr {$xR - 50.4}] [expr {$xR - 51.6}]] \
        yt [list 42.8 41.4] xm [list 37.5 30.5] {
    m3v $xv $yt $yx3 [list [expr {$yNt-0.35}] $yt]
    vwire m2 $xe $yx3 [expr {$yR - 8.5}]
    via2 $xe $yx3
    hwire m3 $yx3 $xe $xv 0.5
    via3 $xv $yx3
    vwire m4 $xm [expr {$yx3 - 0.15}] [expr {$ycx - 2.0}]
    hwire m4 $yx3 $xv $xm 0.3
}
lbl xa m4 37.5 65.0
lbl xb m4 30.5 65.0
# the pair's trunks: xa (y 42.8), xb (41.4), tail (42.1, from the tail units' level at x 19.0)
foreach {n y xv} [list xa 42.8 $xxa xb 41.4 $xxb tail 42.1 19.0] {
    set xv1 [expr {$xv + ($n eq "xb" ? -0.6 : 0.6)}]
    via1 $xv1 $y
    hwire m2 $y [expr {min($xv, $xv1)}] [expr {max($xv, $xv1)}] 0.46
}
m3v 19.0 42.1 $ltail [list 42.1 $ltail]
# ib: metal3 from the bottom edge (x 21.5) up to the tail units' gate bar
m3v $xib 24.8 [expr {$yNt-0.35}] [list 24.8 [expr {$yNt-0.35}]]

# ---- edge trunks: vdd (metal3, x 0) up to the PMOS row's vdd level, and on to the loads'
# vdd exit at x 20; vss (x 0.8) up to the loads' ring
set yvdd [expr {$yR - [rbx 1]}]                  ;# the loads' vdd exit
m3v 0 25.0 $p1 {}
m3v 20.0 $p1 $yvdd [list $yvdd]
hwire m2 $yvdd 20.0 [expr {$xR - 54.4}] 0.36
m3v 0.8 25.0 67.7 [list 67.7]
hwire m2 67.7 0.8 $xrl 0.36
via1 $xrl 67.7
# vss taps: the pair's ring (its top side at y 40.2), the latch ring (the tail units' vss
# level, above), the loads' ring (just above)
via1 [expr {$xP + 0.5}] $yP
hwire m2 $yP 0.8 [expr {$xP + 0.5}] 0.36
via2 0.8 $yP

# ---- pins: inn (vcm) leaves on metal3 down to y 28.875, inp (the op-amp's out) on metal2
# down to y 36.7, the heights of the op-amp's pins
set xinn [expr {$xP + 45.65}]
set xinp [expr {$xP + 46.7}]
via1 [expr {$xinn - 0.5}] 39.2
hwire m2 39.2 [expr {$xinn - 0.5}] $xinn 0.46
m3v $xinn 28.875 39.2 [list 28.875 39.2]
via1 $xinp 38.5
vwire m2 $xinp 36.5 38.68
set cmp_pins [list \
    vdd 1 m3 -0.15 40.0 0.15 41.0 \
    vss 2 m3 0.65 40.0 0.95 41.0 \
    inp 3 m2 [expr {$xinp-0.15}] 36.8 [expr {$xinp+0.15}] 37.6 \
    inn 4 m3 [expr {$xinn-0.15}] 32.0 [expr {$xinn+0.15}] 33.0 \
    clk 5 m1 [expr {$xlc(0)-0.115}] [expr {$yNt+2.6}] [expr {$xlc(0)+0.115}] [expr {$yNt+3.4}] \
    out 6 m3 [expr {$xo3(out)-0.15}] [expr {$yNt+1.0}] [expr {$xo3(out)+0.15}] [expr {$yNt+2.0}] \
    ib  7 m3 [expr {$xib-0.15}] 30.0 [expr {$xib+0.15}] 31.0 ]
foreach {n i l x1 y1 x2 y2} $cmp_pins { pin $n $i $l $x1 $y1 $x2 $y2 }

# ================================================================ comparator's input filter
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

# ================================================================ core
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
