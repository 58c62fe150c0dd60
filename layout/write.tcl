# Writes build/$CELL.gds from layout/$CELL.tcl (CELL from the environment), run from the
# project root by make:
#   CELL=core magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/write.tcl
# One GDS a run: a second 'gds write' in the same Magic session drops the poly resistor
# implant (RPM, 86/20) and turns res_high_po into res_generic_po.
set write_cell $env(CELL)
source layout/$write_cell.tcl
file mkdir build
load $write_cell
gds write build/$write_cell.gds
# GDS generation reports layers it could not build (e.g. cuts with no room) as feedback
if {[feedback count] > 0} {
    puts stderr "write.tcl: [feedback count] problems in the GDS of $write_cell"
    exit 1
}
quit -noprompt
