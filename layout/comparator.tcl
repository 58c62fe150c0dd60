# comparator: Rapdual's comparator, drawn by Magic from the kit's device generators (sourced by core.tcl).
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

