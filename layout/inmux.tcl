# inmux: Rapdual's input multiplexer, drawn by Magic from the kit's device generators.
# The cell (vdd vss vin vrefp sel_in sel_gnd sel_ref rfar): three transmission gates onto rfar
# (from vin, vss, vrefp), each with its own input inverter, NOR3 and two gate drivers.
# Floorplan, west to east: the three channels' logic (IN, GND, REF; six CMOS columns each),
# then the three switches side by side (IN, GND, REF) and rfar's vertical next to the east edge.
# Bottom to top: vss rail, the select jogs, the NMOS row in a substrate ring, the gate channel,
# the PMOS row in an n-well with its n-tap ring, vin and vrefp (metal3), vdd rail.
#   - NMOS diffusion tops aligned (y yNt, gate contacts on top), PMOS bottoms aligned (yPb,
#     gate contacts at the bottom): a column's shared gate is one metal1 line across the channel.
#   - Metal2 levels below the NMOS row: b1 vss, b2 the gate outputs (NMOS drains) and rfar,
#     b3 the switch sources; above the PMOS row: a1 vdd, a2 outputs (PMOS drains) and rfar,
#     a3 the switch sources. Each gate output joins its two levels on a metal3 vertical.
#   - Channel levels (metal2): c1 n_in, c2 n_gnd, c3 n_ref (the NMOS gate drives, near the NMOS
#     row), c4 local (selb, m), c5 p_in, c6 p_gnd, c7 p_ref (the PMOS gate drives).
#   - rfar: the switch drains on b2 and a2 east of the switches and one metal3 vertical east of
#     the last switch; no select or gate-drive net runs under or beside it.
# Everything is drawn inside the procedure inmux_draw, so that no global name is left behind
# but the procedures' own (inmux_*).

source layout/util.tcl
random seed 1
drc off

# a metal2 track at level y over x1 .. x2 (ends covering the vias there)
proc inmux_trk {y x1 x2} { hwire m2 $y [expr {min($x1,$x2)-0.18}] [expr {max($x1,$x2)+0.18}] 0.3 }
# an NMOS strip (centre x) from the diffusion (bottom at yb) down to level lv, with via1;
# a PMOS strip from the diffusion (top at yt) up to lv
proc inmux_sdn {x yb lv} {
    rect m1 [expr {$x-0.115}] [expr {$lv-0.18}] [expr {$x+0.115}] [expr {$yb+0.1}]
    via1 $x $lv
}
proc inmux_sup {x yt lv} {
    rect m1 [expr {$x-0.115}] [expr {$yt-0.1}] [expr {$x+0.115}] [expr {$lv+0.18}]
    via1 $x $lv
}
# a metal3 vertical at x over y1 .. y2 with via2 at each level in the list
proc inmux_m3v {x y1 y2 lvs} {
    vwire m3 $x [expr {$y1-0.25}] [expr {$y2+0.25}] 0.3
    foreach y $lvs { via2 $x $y }
}

proc inmux_draw {} {
    cellname create inmux
    load inmux
    box values 0 0 0 0

    # ---- levels (y, um)
    set yNt 6.6                          ;# NMOS diffusion tops
    set yPb 11.95                        ;# PMOS diffusion bottoms
    set b1 4.0; set b2 3.4; set b3 2.8   ;# below the NMOS row
    set a1 [expr {$yPb + 4.6}]           ;# above the PMOS row (the 4 um switches)
    set a2 [expr {$a1 + 0.6}]
    set a3 [expr {$a2 + 0.6}]
    for {set k 1} {$k <= 7} {incr k} { set c($k) [expr {$yNt + 0.3 + 0.6*$k}] }
    set yNB 2.0; set yNT [expr {$yNt + 1.4}]           ;# substrate ring, bottom and top lines
    set yPB [expr {$yPb - 1.0}]; set yPT [expr {$a3 + 0.9}]  ;# n-tap ring
    set s1 1.1                           ;# select jogs (metal2)
    set yvin 19.6; set yvref 21.15       ;# vin and vrefp (metal3) from the west edge; vrefp
                                         ;# over the vdd rail, 1.15 um from vin
    set ytop 21.4                        ;# vdd rail 20.9 .. 21.4; vss rail 0 .. 0.5

    # ---- x: ring lines, channel origins, switches, rfar
    set xL 0.8
    set x0 [expr {$xL + 1.6}]
    set chs {in gnd ref}
    set pre {in in gnd gn ref rf}
    set sws [list [expr {$x0 + 37.1}] [expr {$x0 + 39.7}] [expr {$x0 + 43.3}]]
    set xr [expr {[lindex $sws 2] + 2.3}]
    set xRR [expr {$xr + 1.0}]
    set xmax [expr {$xRR + 0.8}]

    # generator cells
    set uin  [gen sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
    set uip  [gen sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1]
    set unn  [gen sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0]
    set unp  [gen sky130_fd_pr__pfet_01v8 w 1.26 l 0.5 nf 1 guard 0 topc 0 botc 1]
    set usn  [gen sky130_fd_pr__nfet_01v8 w 2 l 0.35 nf 1 guard 0 topc 1 botc 0]
    set usp  [gen sky130_fd_pr__pfet_01v8 w 4 l 0.35 nf 1 guard 0 topc 0 botc 1]
    set usnl [gen sky130_fd_pr__nfet_01v8_lvt w 2 l 0.35 nf 1 guard 0 topc 1 botc 0]
    set uspl [gen sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf 1 guard 0 topc 0 botc 1]
    set usp4 [gen sky130_fd_pr__pfet_01v8 w 4 l 0.35 nf 4 guard 0 topc 0 botc 1]

    # ---- logic: per channel six columns A (input inverter), B C D (NOR3: NMOS in parallel,
    # PMOS in series B -> C -> D from vdd), E (PMOS gate driver), F (NMOS gate driver).
    # Column offsets from the channel origin; output verticals (metal3) between columns:
    # selb right of A, m between C and D, p between D and E, n between E and F.
    # The other two channels' n lines on the NOR's C and D gates: y, z as in the schematic.
    set yz {in {gnd ref} gnd {in ref} ref {in gnd}}
    set cn {in 1 gnd 2 ref 3}
    set cp {in 5 gnd 6 ref 7}
    set nvias {in {} gnd {} ref {}}
    foreach ch $chs k {0 1 2} {
        set p [dict get $pre $ch]
        set xa [expr {$x0 + 12.0*$k}]
        foreach col {A B C D E F} o {0 2.0 4.0 6.0 8.0 9.9} { set X($col) [expr {$xa + $o}] }
        set xsel($ch) $X(A)
        set vselb [expr {$X(A) + 0.9}]
        set vm [expr {$X(C) + 1.0}]
        set vp [expr {$X(D) + 1.0}]
        set vn [expr {$X(E) + 0.95}]
        set xvp($ch) $vp
        set xF($ch) $X(F)
        # devices
        foreach col {A E F} nm [list XI${p} XP${p} XG${p}] {
            dev ${nm}_n $uin $X($col) [expr {$yNt - 0.21}]
            dev ${nm}_p $uip $X($col) [expr {$yPb + 0.42}]
        }
        foreach col {B C D} i {1 2 3} {
            dev XN${p}_n$i $unn $X($col) [expr {$yNt - 0.21}]
            dev XN${p}_p$i $unp $X($col) [expr {$yPb + 0.63}]
        }
        foreach col {A B C D E F} { inmux_gcol $X($col) $yNt $yPb }
        set ybn [expr {$yNt - 0.42}]
        set ytp1 [expr {$yPb + 0.84}]
        set ytp2 [expr {$yPb + 1.26}]
        # A: NMOS left vss, right selb; PMOS left vdd, right selb
        inmux_sdn [expr {$X(A) - 0.22}] $ybn $b1
        inmux_sdn [expr {$X(A) + 0.22}] $ybn $b2
        inmux_sup [expr {$X(A) - 0.22}] $ytp1 $a1
        inmux_sup [expr {$X(A) + 0.22}] $ytp1 $a2
        # B C D: NMOS left m, right vss; PMOS B left vdd, D right m, the series nodes jumped
        foreach col {B C D} {
            inmux_sdn [expr {$X($col) - 0.395}] $ybn $b2
            inmux_sdn [expr {$X($col) + 0.395}] $ybn $b1
        }
        inmux_sup [expr {$X(B) - 0.395}] $ytp2 $a1
        inmux_sup [expr {$X(D) + 0.395}] $ytp2 $a2
        foreach c1 {B C} c2 {C D} n [list n${p}_a n${p}_b] {
            rect m1 [expr {$X($c1) + 0.28}] [expr {$ytp2 - 0.3}] [expr {$X($c2) - 0.28}] $ytp2
            lbl $n m1 [expr {($X($c1) + $X($c2)) / 2.0}] [expr {$ytp2 - 0.15}]
        }
        # E F: left strips the output, right strips the supplies
        foreach col {E F} {
            inmux_sdn [expr {$X($col) - 0.22}] $ybn $b2
            inmux_sdn [expr {$X($col) + 0.22}] $ybn $b1
            inmux_sup [expr {$X($col) - 0.22}] $ytp1 $a2
            inmux_sup [expr {$X($col) + 0.22}] $ytp1 $a1
        }
        # outputs: NMOS drains on b2, PMOS drains on a2, joined on the verticals
        inmux_trk $b2 [expr {$X(A) + 0.22}] $vselb
        inmux_trk $a2 [expr {$X(A) + 0.22}] $vselb
        inmux_trk $b2 [expr {$X(B) - 0.395}] [expr {$X(D) - 0.395}]
        inmux_trk $a2 $vm [expr {$X(D) + 0.395}]
        inmux_trk $b2 $vp [expr {$X(E) - 0.22}]
        inmux_trk $a2 $vp [expr {$X(E) - 0.22}]
        inmux_trk $b2 $vn [expr {$X(F) - 0.22}]
        inmux_trk $a2 $vn [expr {$X(F) - 0.22}]
        inmux_m3v $vselb $b2 $a2 [list $b2 $a2 $c(4)]
        inmux_m3v $vm $b2 $a2 [list $b2 $a2 $c(4)]
        inmux_m3v $vp $b2 $a2 [list $b2 $a2 $c([dict get $cp $ch])]
        inmux_m3v $vn $b2 $a2 [list $b2 $a2 $c([dict get $cn $ch])]
        # local gate inputs on c4: selb to B, m to E; p on its own level to F (and the switch)
        inmux_trk $c(4) $vselb $X(B)
        via1 $X(B) $c(4)
        inmux_trk $c(4) $vm $X(E)
        via1 $X(E) $c(4)
        via1 $X(F) $c([dict get $cp $ch])
        lbl selb_$ch m2 [expr {$vselb + 0.5}] $c(4)
        lbl m_$ch m2 [expr {$vm - 0.5}] $b2
        # NOR inputs: the other channels' n lines on C and D
        lassign [dict get $yz $ch] y z
        via1 $X(C) $c([dict get $cn $y])
        via1 $X(D) $c([dict get $cn $z])
        dict lappend nvias $y $X(C)
        dict lappend nvias $z $X(D)
        dict lappend nvias $ch $vn
        # the select: via1 and via2 on A's gate column at c4
        via1 $X(A) $c(4)
        via2 $X(A) $c(4)
    }

    # ---- switches: NMOS (2/0.35) in the NMOS row, PMOS (4/0.35; REF 16/0.35 as 4 fingers of
    # 4) above it at the same x. Sources left (vin, vss, vrefp), drains right (rfar).
    set ybs [expr {$yNt - 2.0}]
    set yts [expr {$yPb + 4.0}]
    foreach ch $chs xs $sws {
        set p [dict get $pre $ch]
        set un [expr {$ch eq "in" ? $usnl : $usn}]
        set up [expr {$ch eq "in" ? $uspl : ($ch eq "ref" ? $usp4 : $usp)}]
        dev XS${p}_n $un $xs [expr {$yNt - 1.0}]
        dev XS${p}_p $up $xs [expr {$yPb + 2.0}]
        # gates: the NMOS stub up to its n level, the PMOS stub down to its p level
        set ln $c([dict get $cn $ch])
        set lp $c([dict get $cp $ch])
        rect m1 [expr {$xs-0.115}] [expr {$yNt+0.2}] [expr {$xs+0.115}] [expr {$ln+0.18}]
        via1 $xs $ln
        if {$ch eq "ref"} {
            # four gate contacts, each on a stub down to a bar on the p level: a bar at the
            # contacts would run 0.2 um under both drain strips (rfar)
            foreach d {-0.96 -0.32 0.32 0.96} {
                rect m1 [expr {$xs+$d-0.115}] [expr {$lp-0.115}] [expr {$xs+$d+0.115}] [expr {$yPb-0.25}]
            }
            # the via past the west stub (between the stubs it would sit 0.03 um from them)
            hwire m1 $lp [expr {$xs-1.45}] [expr {$xs+1.075}] 0.23
            via1 [expr {$xs-1.45}] $lp
        } else {
            rect m1 [expr {$xs-0.115}] [expr {$lp-0.18}] [expr {$xs+0.115}] [expr {$yPb-0.25}]
            via1 $xs $lp
        }
        dict lappend nvias $ch $xs
        inmux_trk $lp $xvp($ch) $xs
        lbl p_$ch m2 [expr {$xF($ch) + 0.6}] $lp
        # drains: rfar on b2 and a2
        inmux_sdn [expr {$xs + 0.32}] $ybs $b2
        if {$ch eq "ref"} {
            inmux_sup [expr {$xs - 0.64}] $yts $a2
            inmux_sup [expr {$xs + 0.64}] $yts $a2
        } else {
            inmux_sup [expr {$xs + 0.32}] $yts $a2
        }
    }
    lassign $sws xs1 xs2 xs3
    # sources. IN: vin vertical 1.2 um west of the switch; GND: NMOS on the vss level, PMOS on
    # a vertical down to it; REF: vrefp vertical 2 um west (the PMOS's three source strips on a3)
    set xvin [expr {$xs1 - 1.2}]
    inmux_sdn [expr {$xs1 - 0.32}] $ybs $b3
    inmux_sup [expr {$xs1 - 0.32}] $yts $a3
    inmux_trk $b3 $xvin [expr {$xs1 - 0.32}]
    inmux_trk $a3 $xvin [expr {$xs1 - 0.32}]
    inmux_m3v $xvin $b3 $yvin [list $b3 $a3]
    set xvss [expr {$xs2 - 1.0}]
    inmux_sdn [expr {$xs2 - 0.32}] $ybs $b1
    inmux_sup [expr {$xs2 - 0.32}] $yts $a3
    inmux_trk $a3 $xvss [expr {$xs2 - 0.32}]
    inmux_m3v $xvss $b1 $a3 [list $b1 $a3]
    set xvref [expr {$xs3 - 2.0}]
    inmux_sdn [expr {$xs3 - 0.32}] $ybs $b3
    foreach d {-1.28 0 1.28} { inmux_sup [expr {$xs3 + $d}] $yts $a3 }
    inmux_trk $b3 $xvref [expr {$xs3 - 0.32}]
    inmux_trk $a3 $xvref [expr {$xs3 + 1.28}]
    inmux_m3v $xvref $b3 $yvref [list $b3 $a3]
    # vin and vrefp along the top from the west edge
    hwire m3 $yvin 0 [expr {$xvin + 0.15}] 0.4
    hwire m3 $yvref 0 [expr {$xvref + 0.15}] 0.4
    # rfar: b2 and a2 from the IN switch's drain to the vertical
    inmux_trk $b2 [expr {$xs1 + 0.32}] $xr
    inmux_trk $a2 [expr {$xs1 + 0.32}] $xr
    inmux_m3v $xr $b2 $a2 [list $b2 $a2]
    hwire m3 $c(4) $xr $xmax 0.4

    # ---- the n lines (c1 .. c3) over all of their vias
    foreach ch $chs {
        set xx [dict get $nvias $ch]
        set y $c([dict get $cn $ch])
        inmux_trk $y [tcl::mathfunc::min {*}$xx] [tcl::mathfunc::max {*}$xx]
        lbl n_$ch m2 [expr {$xsel(ref) + 10.5}] $y
    }

    # ---- supplies: vss on b1, vdd on a1, across the rows and onto the rings' sides
    inmux_trk $b1 $xL $xRR
    inmux_trk $a1 $xL $xRR
    foreach x [list $xL $xRR] {
        via1 $x $b1
        via1 $x $a1
        vwire m2 $x 0 $b1 0.36
        vwire m2 $x $a1 $ytop 0.36
    }
    ring p [expr {($xL + $xRR)/2}] [expr {($yNB + $yNT)/2}] [expr {$xRR - $xL}] [expr {$yNT - $yNB}]
    ring n [expr {($xL + $xRR)/2}] [expr {($yPB + $yPT)/2}] [expr {$xRR - $xL}] [expr {$yPT - $yPB}]

    # ---- selects: from the south edge, together under the GND channel's input inverter;
    # IN's and REF's jog along s1 (metal2) to their own inverters
    set xg $xsel(gnd)
    inmux_m3v $xg 0.25 $c(4) {}
    inmux_m3v $xsel(in) $s1 $c(4) [list $s1]
    inmux_m3v [expr {$xg - 1.0}] 0.25 $s1 [list $s1]
    inmux_trk $s1 $xsel(in) [expr {$xg - 1.0}]
    inmux_m3v $xsel(ref) $s1 $c(4) [list $s1]
    inmux_m3v [expr {$xg + 1.0}] 0.25 $s1 [list $s1]
    inmux_trk $s1 [expr {$xg + 1.0}] $xsel(ref)

    # ---- ports
    set pins [list \
        vdd     1 m2 0 [expr {$ytop - 0.5}] $xmax $ytop \
        vss     2 m2 0 0 $xmax 0.5 \
        vin     3 m3 0 [expr {$yvin - 0.2}] 1.0 [expr {$yvin + 0.2}] \
        vrefp   4 m3 0 [expr {$yvref - 0.2}] 1.0 [expr {$yvref + 0.2}] \
        sel_in  5 m3 [expr {$xg - 1.15}] 0 [expr {$xg - 0.85}] 0.8 \
        sel_gnd 6 m3 [expr {$xg - 0.15}] 0 [expr {$xg + 0.15}] 0.8 \
        sel_ref 7 m3 [expr {$xg + 0.85}] 0 [expr {$xg + 1.15}] 0.8 \
        rfar    8 m3 [expr {$xmax - 1.0}] [expr {$c(4) - 0.2}] $xmax [expr {$c(4) + 0.2}] ]
    foreach {n i l x1 y1 x2 y2} $pins { pin $n $i $l $x1 $y1 $x2 $y2 }
}
# a shared gate: metal1 from the NMOS gate contact (top) to the PMOS gate contact (bottom)
proc inmux_gcol {x yNt yPb} {
    rect m1 [expr {$x-0.115}] [expr {$yNt+0.2}] [expr {$x+0.115}] [expr {$yPb-0.25}]
}

inmux_draw
load inmux
