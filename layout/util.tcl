# Drawing primitives shared by Rapdual's Magic layout scripts (coordinates in um).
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
# (each port is also recorded in ::pins, cell -> name -> {layer x1 y1 x2 y2}, for the macro)
proc pin {name idx layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
    dict set ::pins [cellname list window] $name [list $layer $x1 $y1 $x2 $y2]
}
# one generator cell; returns {cellname gate_centre_y} (the cell origin is not the gate's centre
# when only one gate contact is drawn)
proc gen {device args} {
    set parent [cellname list window]
    set g [magic::gencell_makecell sky130::$device {*}$args]
    load $g
    box values -1000um -1000um 1000um 1000um
    set gl [expr {[string match *nfet* $device] ? "nfet" : "pfet"}]
    if {[string match *_lvt* $device]} { append gl lvt }   ;# lvt gates are nfetlvt / pfetlvt
    select area $gl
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
