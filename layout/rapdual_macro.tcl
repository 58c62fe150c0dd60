# rapdual_macro: Rapdual's analog part as one macro (core, inmux, rint, cint, rstsw), in Magic.
# Sources each block's own script, places the cells, joins them with short straps and puts
# every port on the boundary. Coordinates in um, core's origin. Floorplan, north to south:
# the core; a gap holding the multiplexer (west, turned on its side: selects to the west
# edge, rfar north), rint (turned: a at its west end, b at its east end) and the reset switch
# (east of vg's column); cint. vg, out and vcm leave the op-amp's pins (inside the core, at
# x = 95..98) on metal4 columns straight down to rstsw, rint's b and cint's plates, away from
# clk (north-west, in the core) and the selects (west edge). Supplies: metal4 trunks down the
# west edge, metal3 rails along the gap's top. clk and cmp leave north on metal5.
source layout/core.tcl
source layout/inmux.tcl
source layout/rint.tcl
source layout/cint.tcl
source layout/rstsw.tcl

cellname create rapdual_macro
load rapdual_macro
box values 0 0 0 0

# ---- placement: instance -> {cell orientation x y} (Magic's getcell orientations)
set mac_at [dict create \
    xcore {core    0    0.0     0.0} \
    xcint {cint    0    0.0  -155.055} \
    xmux  {inmux   90v  0.0   -54.8} \
    xrint {rint    90  59.0   -23.9} \
    xrst  {rstsw   0   98.5   -14.0} ]
dict for {inst v} $mac_at {
    lassign $v cell o x y
    box values 0 0 0 0
    getcell $cell $o child 0 0 parent ${x}um ${y}um
    identify $inst
}
# a point of a placed cell in macro coordinates
proc mac_xf {inst px py} {
    lassign [dict get $::mac_at $inst] cell o x y
    switch $o {
        0   { set p [list $px $py] }
        90  { set p [list $py [expr {-$px}]] }
        90v { set p [list $py $px] }
    }
    list [expr {$x + [lindex $p 0]}] [expr {$y + [lindex $p 1]}]
}
# a placed cell's port: {layer x1 y1 x2 y2} in macro coordinates
proc mac_pin {inst name} {
    set cell [lindex [dict get $::mac_at $inst] 0]
    lassign [dict get $::pins $cell $name] l x1 y1 x2 y2
    lassign [mac_xf $inst $x1 $y1] a b
    lassign [mac_xf $inst $x2 $y2] c d
    list $l [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]
}
proc mac_cx {inst name} { lassign [mac_pin $inst $name] l x1 y1 x2 y2; expr {($x1 + $x2)/2} }
proc mac_cy {inst name} { lassign [mac_pin $inst $name] l x1 y1 x2 y2; expr {($y1 + $y2)/2} }
# via4 (1.18 um contact) with a 1.6 um metal5 pad
proc via4 {x y} {
    rect via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
    rect m5   [expr {$x-0.8}]  [expr {$y-0.8}]  [expr {$x+0.8}]  [expr {$y+0.8}]
}
# stacks from metal2 to metal4, and from metal1 to metal4
proc v24 {x y} { via2 $x $y; via3 $x $y }
proc v14 {x y} { via1 $x $y; via2 $x $y; via3 $x $y }

# ---- edges
set mac_xw -3.2                          ;# west edge
set mac_xe 189.1                         ;# east edge (cint's)
set mac_yn 79.705                        ;# north edge (the core's)

# ---- the column: vg, out, vcm from the op-amp's pins down on metal4
set xvg 94.9
set xout 96.1
set xvcm 97.3
lassign [mac_pin xcore vg]  l x1 yvg1 x2 yvg2
lassign [mac_pin xcore out] l x1 yo1 x2 yo2
lassign [mac_pin xcore vcm] l x1 yc1 x2 yc2
set yvgp [expr {($yvg1 + $yvg2)/2}]
set youtp [expr {($yo1 + $yo2)/2}]
set yvcmp [expr {($yc1 + $yc2)/2}]
rect m2 [expr {$xvg - 0.25}] [expr {$yvgp - 0.2}] [expr {$x1 + 0.1}] [expr {$yvgp + 0.2}]   ;# vg's metal2 on west
v24 $xvg $yvgp
v24 $xout $youtp
v24 $xvcm $yvcmp
# cint's plates: top (vg) and bot (out), metal3 pins on its north edge
lassign [mac_pin xcint top] l tx1 ty1 tx2 ty2
lassign [mac_pin xcint bot] l bx1 by1 bx2 by2
set ytop [expr {$ty2 - 0.4}]
set ybot [expr {$by2 - 0.4}]
vwire m4 $xvg  $ytop  [expr {$yvgp + 0.25}] 0.4
vwire m4 $xout $ybot  [expr {$youtp + 0.25}] 0.4
hwire m4 $ytop [expr {($tx1 + $tx2)/2 - 0.25}] [expr {$xvg + 0.2}] 0.5
via3 [expr {($tx1 + $tx2)/2}] $ytop
hwire m4 $ybot [expr {$xout - 0.2}] [expr {($bx1 + $bx2)/2 + 0.25}] 0.5
via3 [expr {($bx1 + $bx2)/2}] $ybot
# rint's b onto vg: metal2 from the column's stack to the pin
set yb [mac_cy xrint b]
v24 $xvg $yb
hwire m2 $yb [expr {$xvg - 0.23}] [mac_cx xrint b] 0.36
# rstsw: vg (metal2) and out (metal3) on its north edge, straps west to the column
set yrv [mac_cy xrst vg]
v24 $xvg $yrv
hwire m2 $yrv [expr {$xvg - 0.23}] [mac_cx xrst vg] 0.36
set yro [mac_cy xrst out]
via3 $xout $yro
hwire m3 $yro [expr {$xout - 0.25}] [mac_cx xrst out] 0.4
# vcm: the column down to a metal3 rail under rstsw, up to rstsw's vcm, on east to the pin
set yvr [expr {[lindex [mac_pin xrst vss] 2] - 2.0}]
vwire m4 $xvcm [expr {$yvr - 0.25}] [expr {$yvcmp + 0.25}] 0.4
via3 $xvcm $yvr
set xvr [expr {[lindex [mac_pin xrst vcm] 3] + 0.6}]
hwire m3 $yvr [expr {$xvcm - 0.25}] $mac_xe 0.4
set yrc [mac_cy xrst vcm]
vwire m3 $xvr [expr {$yvr - 0.2}] [expr {$yrc + 0.25}] 0.4
via2 $xvr $yrc
hwire m2 $yrc [mac_cx xrst vcm] [expr {$xvr + 0.23}] 0.36
# rst_int: rstsw's rst east on metal2 to the edge
set yrr [mac_cy xrst rst]
hwire m2 $yrr [mac_cx xrst rst] $mac_xe 0.36

# ---- rfar: the multiplexer's rfar (metal3, its north edge) to rint's a (its west end)
set xrf [mac_cx xmux rfar]
set yrf [expr {[lindex [mac_pin xmux rfar] 4] + 0.65}]
set xa [mac_cx xrint a]
set ya [mac_cy xrint a]
vwire m3 $xrf [expr {[lindex [mac_pin xmux rfar] 4] - 0.3}] [expr {$yrf + 0.15}] 0.3
hwire m3 $yrf [expr {$xrf - 0.15}] [expr {$xa + 0.25}] 0.3
via2 $xa $yrf
vwire m2 $xa $ya [expr {$yrf + 0.2}] 0.36

# ---- supplies: metal4 trunks down the west edge (vss at x = -2.0, vdd at -1.0), metal3 rails
# along the gap's top (vdd at y = -2.9, vss at -3.8)
set xss -2.4
set xdd -1.0
set ydd -2.7
set yss -3.5
# the core's vss: its bias ring's west side (metal1 at x 0, y -2..14)
via1 0.0 1.0
hwire m2 1.0 [expr {$xss - 0.25}] 0.18 0.4
v24 $xss 1.0
# the core's vdd: its metal2 track at y 18.29, carried west to the vdd trunk
rect m2 [expr {$xdd - 0.25}] 17.75 0.0 18.83
v24 $xdd 18.29
# cint's vss: the ring's west side
set ycs [mac_cy xcint vss]
set ycb [expr {-155.055 + 2.0}]
vwire m4 $xss $ycb 1.0 0.8
vwire m4 $xdd $ydd 18.54 0.8
via3 $xss $ycs
hwire m3 $ycs [expr {$xss - 0.25}] [mac_cx xcint vss] 0.5
via2 [mac_cx xcint vss] $ycs
via1 [mac_cx xcint vss] $ycs
# (vdd's via1 at the rail's east end, clear of the switch's metal2)
lassign [mac_pin xrst vdd] l x1 y1 x2 y2
set xrd [expr {[lindex [dict get $mac_at xrst] 2] + 5.3}]
via1 $xrd [expr {$y2 - 0.53}]
vwire m2 $xrd [expr {$y2 - 0.71}] [expr {$ydd + 0.2}] 0.36
via2 $xrd $ydd
# the rails
via3 $xdd $ydd
hwire m3 $ydd [expr {$xdd - 0.3}] [expr {$xrd + 0.25}] 0.4
via3 $xss $yss
hwire m3 $yss [expr {$xss - 0.4}] [expr {[mac_cx xrst vss] - 0.35}] 0.4
# inmux: vdd (its east strip, metal2) up to the vdd rail; vss (its west strip, metal2) to the trunk
set xmd [mac_cx xmux vdd]
vwire m2 $xmd [lindex [mac_pin xmux vdd] 4] [expr {$ydd + 0.2}] 0.3
via2 $xmd $ydd
set ymv -24.8
via3 $xss $ymv
hwire m3 $ymv [expr {$xss - 0.25}] [expr {[mac_cx xmux vss] + 0.25}] 0.5
via2 [mac_cx xmux vss] $ymv
# rint's ring (vss, its west side, below a's exit) west on metal4 over the multiplexer to the trunk
set xrs [mac_cx xrint vss]
set yrs [mac_cy xrint vss]
v14 $xrs $yrs
hwire m4 $yrs [expr {$xss - 0.4}] [expr {$xrs + 0.25}] 0.5
# rstsw: vdd (metal1, its north-west corner) up to the vdd rail; vss (metal1, south-west)
# on metal4 west of it, down from the vss rail
set xrsv [expr {[mac_cx xrst vss] - 0.6}]
set yrsv [mac_cy xrst vss]
v14 $xrsv [expr {$yrsv - 1.0}]
hwire m1 [expr {$yrsv - 1.0}] [expr {$xrsv - 0.18}] [mac_cx xrst vss] 0.36
vwire m1 [mac_cx xrst vss] [expr {$yrsv - 1.18}] $yrsv 0.3
vwire m4 $xrsv [expr {$yrsv - 1.25}] [expr {$yss + 0.25}] 0.5
via3 $xrsv $yss

# ---- clk and cmp: metal5 from the comparator's pins north to the edge
set xck [mac_cx xcore clk]
set yck [mac_cy xcore clk]
v14 $xck $yck
via4 $xck $yck
vwire m5 $xck [expr {$yck - 0.8}] $mac_yn 1.6
set xcm [mac_cx xcore cmp]
set ycm 57.0
via3 $xcm $ycm
via4 $xcm $ycm
vwire m5 $xcm [expr {$ycm - 0.8}] $mac_yn 1.6

# ---- inner nets named as in the schematic (probes and the vg capacitance bench)
lbl vg  m4 $xvg  -30.0
lbl out m4 $xout -30.0
lbl rfar m3 [expr {$xrf + 3.0}] $yrf

# ---- ports, on the boundary (netlist/rapdual_macro.spice's order)
pin vdd 1 m4 $mac_xw 16.8 $xdd 17.8
pin vss 2 m4 $mac_xw -0.5 $xss 0.5
foreach {name idx} {vin 3 vrefp 4} {
    lassign [mac_pin xmux $name] l x1 y1 x2 y2
    set yv [expr {-55.6 - ($idx - 3) * 0.8}]
    vwire m3 [expr {($x1 + $x2)/2}] [expr {$yv - 0.2}] [expr {$y1 + 0.1}] 0.3
    pin $name $idx m3 $mac_xw [expr {$yv - 0.15}] [expr {($x1 + $x2)/2 + 0.15}] [expr {$yv + 0.15}]
}
lassign [mac_pin xrst vcm] l x1 y1 x2 y2
pin vcm 5 m3 [expr {$mac_xe - 0.6}] [expr {$yvr - 0.2}] $mac_xe [expr {$yvr + 0.2}]
pin clk 6 m5 [expr {$xck - 0.8}] [expr {$mac_yn - 1.6}] [expr {$xck + 0.8}] $mac_yn
foreach {name idx} {sel_in 7 sel_gnd 8 sel_ref 9} {
    lassign [mac_pin xmux $name] l x1 y1 x2 y2
    pin $name $idx m3 $mac_xw $y1 [expr {$x1 + 0.1}] $y2
}
pin rst_int 10 m2 [expr {$mac_xe - 0.6}] [expr {$yrr - 0.18}] $mac_xe [expr {$yrr + 0.18}]
pin cmp 11 m5 [expr {$xcm - 0.8}] [expr {$mac_yn - 1.6}] [expr {$xcm + 0.8}] $mac_yn

# ---- the origin to the macro's south-west corner (as its LEF's)
select top cell
select area
move to 0 0
