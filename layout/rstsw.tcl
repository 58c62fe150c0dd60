# rstsw: the integrator's reset switch (T-switch vg - mid - out, mid to vcm while open, two
# own inverters), drawn by Magic from the kit's device generators. Sourced by write.tcl (and
# later by the macro's script): draws cell rstsw and leaves it loaded.
#
# Floorplan, bottom to top (x west to east, um):
#   vss rail (metal1, p-tap under it) along the south edge;
#   bottom band: the NMOS switches' gate contacts and two metal2 tracks (rsti, rstb);
#   NMOS row: TG1n TG2n (abutted on mid), TG3n, then the inverters' NMOS I2n I1n;
#   channel: metal1 straps NMOS to PMOS (vg, mid, out, mid, vcm, rsti, rstb), the inverters'
#     poly gates with their contacts, the mid link and vcm on metal2;
#   PMOS row (one n-well): TG1p TG2p, TG3p, I2p I1p, in the same columns;
#   top band: the PMOS switches' gate contacts and two metal2 tracks (rstb, rsti);
#   vdd rail (metal1, n-tap under it) along the north edge.
# vg is the leftmost strip of TG1, its diffusions the only junctions on the net, not shared:
# the net is TG1's two outer strips, one straight strap between them and a short metal2 up to
# the north edge, with no gate track on its side of TG1. rsti and rstb run from the
# inverters (east) in the bands, on metal3 between them.

source layout/util.tcl
random seed 1   ;# repeatable GDS
drc off         ;# checked after the run, on the GDS

# A poly contact (licon, li, mcon, metal1) centred at (x, y) on a poly head
proc rstsw_pc {x y} {
    rect poly     [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect polycont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect li       [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
    rect mcon     [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect m1       [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}

# A substrate (p) or well (n) tap bar from x1 to x2 centred on y, contacted up to metal1
proc rstsw_tap {type x1 x2 y} {
    set d [expr {$type eq "p" ? "psd" : "nsd"}]
    set c [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $d   $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
    rect $c   [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
    rect li   [expr {$x1+0.04}] [expr {$y-0.085}] [expr {$x2-0.04}] [expr {$y+0.085}]
    rect mcon [expr {$x1+0.2}] [expr {$y-0.085}] [expr {$x2-0.2}] [expr {$y+0.085}]
}

proc rstsw_draw {} {
    cellname create rstsw
    load rstsw
    box values 0 0 0 0

    # ---- geometry (um)
    set W   6.0                   ;# cell width
    set H   8.0                   ;# cell height (n-well top)
    set yN  2.3                   ;# NMOS switches' gate centre (W = 1: diffusion 1.8 .. 2.8)
    set yP  5.2                   ;# PMOS switches' gate centre (W = 2: diffusion 4.2 .. 6.2)
    set yNi 2.59                  ;# inverter NMOS (W = 0.42, top at 2.8)
    set yPi 4.62                  ;# inverter PMOS (W = 0.84, bottom at 4.2)
    set g1  0.8                   ;# TG1 gate x
    set g2  [expr {$g1 + 0.64}]   ;# TG2 gate x (abutted: TG1's and TG2's mid strip is one)
    set g3  2.75                  ;# TG3 gate x
    set a2  4.0                   ;# I2 (rstb -> rsti) gate x
    set a1  5.1                   ;# I1 (rst -> rstb) gate x
    set xvg  [expr {$g1 - 0.32}]  ;# strips: vg (TG1 left)
    set xmid [expr {$g1 + 0.32}]  ;# mid (TG1 right = TG2 left)
    set xout [expr {$g2 + 0.32}]  ;# out (TG2 right)
    set xm3  [expr {$g3 - 0.32}]  ;# mid (TG3 left)
    set xvcm [expr {$g3 + 0.32}]  ;# vcm (TG3 right)
    set xi2o [expr {$a2 - 0.22}]  ;# I2 output strip (rsti)
    set xi2s [expr {$a2 + 0.22}]  ;# I2 source strip
    set xi1o [expr {$a1 - 0.22}]  ;# I1 output strip (rstb)
    set xi1s [expr {$a1 + 0.22}]  ;# I1 source strip
    set ycb  [expr {$yN - 0.775}] ;# NMOS switches' gate contacts (bottom) centre line
    set yct  [expr {$yP + 1.32}]  ;# PMOS switches' gate contacts (top) centre line
    set ybsi [expr {$ycb - 0.1}]  ;# bottom band: rsti track (its via below the contacts' line)
    set ybst 0.82                 ;# bottom band: rstb track
    set ytst 7.05                 ;# top band: rsti track (rstb track on yct)
    set yic  3.1                  ;# inverters' input contacts, in the channel
    set ylk  3.45                 ;# mid link; inverter outputs' via stacks to metal3
    set yvcm 4.0                  ;# vcm to the east edge (metal2)
    set yvia 5.9                  ;# vg's and out's vias on the PMOS strips

    # ---- devices
    set tn [gen sky130_fd_pr__nfet_01v8_lvt w 1 l 0.35 nf 1 guard 0 topc 0 botc 1]
    set tp [gen sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 1 guard 0 topc 1 botc 0]
    set in [gen sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 0]
    set ip [gen sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 0]
    dev XS1n $tn $g1 $yN
    dev XS1p $tp $g1 $yP
    dev XS2n $tn $g2 $yN
    dev XS2p $tp $g2 $yP
    # TG3: mid to vcm while the switch is open
    dev XS3n $tn $g3 $yN
    dev XS3p $tp $g3 $yP
    dev XI2n $in $a2 $yNi
    dev XI1n $in $a1 $yNi
    dev XI2p $ip $a2 $yPi
    dev XI1p $ip $a1 $yPi

    # ---- wells, taps, rails
    rect nwell 0 3.85 $W $H
    rect m1 0 0 $W 0.48
    rstsw_tap p 0.3 [expr {$W - 0.3}] 0.24
    rect m1 0 7.45 $W 7.93
    rstsw_tap n 0.3 [expr {$W - 0.3}] 7.69

    # ---- straps NMOS to PMOS across the channel (metal1 on the strips)
    foreach x [list $xvg $xmid $xout $xm3 $xvcm] { vwire m1 $x 2.6 4.3 0.23 }
    foreach x [list $xi2o $xi1o] { vwire m1 $x 2.6 4.3 0.23 }
    # inverter sources: NMOS down to vss, PMOS up to vdd
    foreach x [list $xi2s $xi1s] {
        vwire m1 $x 0.3 2.5 0.23
        vwire m1 $x 4.9 7.5 0.23
    }

    # ---- inverter gates: poly from the NMOS gate up to the PMOS gate, a branch east to the
    # input contact in the channel
    # (I1's 0.1 um further, so that rst's via pad clears I1's source strip)
    foreach {a d} [list $a2 0.55 $a1 0.65] {
        rect poly [expr {$a - 0.075}] 2.8 [expr {$a + 0.075}] 4.2
        rect poly $a [expr {$yic - 0.085}] [expr {$a + $d}] [expr {$yic + 0.085}]
        rstsw_pc [expr {$a + $d}] $yic
    }
    # I2's input (rstb) from I1's output strap: one block of metal1 from the contact to the
    # strap's via pad (no notch between them)
    rect m1 [expr {$a2 + 0.405}] [expr {$yic - 0.115}] [expr {$xi1o + 0.18}] [expr {$ylk + 0.18}]

    # ---- mid: TG1/TG2's strap to TG3's on metal2
    via1 $xmid $ylk
    via1 $xm3 $ylk
    hwire m2 $ylk $xmid $xm3 0.3

    # ---- inverter outputs up to metal3 verticals spanning the bands
    foreach {x yb yt} [list $xi2o $ybsi $ytst  $xi1o $ybst $yct] {
        via1 $x $ylk
        via2 $x $ylk
        vwire m3 $x $yb $yt 0.3
        via2 $x $yb
        via2 $x $yt
    }

    # ---- bottom band: TG1n/TG2n gates (rsti) on one bar, TG3n (rstb) by a stub down
    rect m1 [expr {$g1 - 0.145}] [expr {$ycb - 0.115}] [expr {$g2 + 0.145}] [expr {$ycb + 0.115}]
    via1 $g2 $ybsi
    hwire m2 $ybsi [expr {$g2 - 0.18}] [expr {$xi2o + 0.23}] 0.3
    vwire m1 $g3 [expr {$ybst - 0.18}] $ycb 0.23
    via1 $g3 $ybst
    hwire m2 $ybst [expr {$g3 - 0.18}] [expr {$xi1o + 0.23}] 0.3

    # ---- top band: TG1p/TG2p gates (rstb) on one bar, TG3p (rsti) by a stub up
    rect m1 [expr {$g1 - 0.145}] [expr {$yct - 0.115}] [expr {$g2 + 0.145}] [expr {$yct + 0.115}]
    via1 $g2 $yct
    hwire m2 $yct [expr {$g2 - 0.18}] [expr {$xi1o + 0.23}] 0.3
    vwire m1 $g3 $yct [expr {$ytst + 0.18}] 0.23
    via1 $g3 $ytst
    hwire m2 $ytst [expr {$g3 - 0.18}] [expr {$xi2o + 0.23}] 0.3

    # ---- vcm east on metal2
    via1 $xvcm $yvcm
    hwire m2 $yvcm [expr {$xvcm - 0.18}] $W 0.3

    # ---- vg: via on TG1p's left strip, its metal2 pin 0.2 um west (away from TG1p's gate contact)
    via1 [expr {$xvg - 0.05}] $yvia
    # ---- out: via stack on TG2p's right strip, metal3 straight up
    via1 $xout $yvia
    via2 $xout $yvia

    # ---- rst: metal2 from the south edge to I1's input contact
    set xrst [expr {$a1 + 0.65}]
    via1 $xrst $yic

    # ---- inner net names
    lbl mid  m1 $xm3 3.0
    lbl rsti m1 $xi2o 3.0
    lbl rstb m1 $xi1o 4.0

    # ---- ports (order of .subckt rstsw vdd vss vg out vcm rst)
    pin vdd 1 m1 0 7.45 0.5 7.93
    pin vss 2 m1 0 0 0.5 0.48
    pin vg  3 m2 [expr {$xvg - 0.4}] $yvia [expr {$xvg - 0.1}] $H
    pin out 4 m3 [expr {$xout - 0.15}] $yvia [expr {$xout + 0.15}] $H
    pin vcm 5 m2 [expr {$W - 0.5}] [expr {$yvcm - 0.15}] $W [expr {$yvcm + 0.15}]
    pin rst 6 m2 [expr {$xrst - 0.15}] 0 [expr {$xrst + 0.15}] $yic
}
rstsw_draw
load rstsw
