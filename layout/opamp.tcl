# opamp: the integrator op-amp of Rapdual's core, drawn by Magic from the kit's device generators (sourced by core.tcl).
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

