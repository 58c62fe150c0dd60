# Writes build/$CELL.lef, the LEF abstract of a drawn cell (CELL from the environment): the cell
# is drawn again from its script in this session, then Magic's lef write (-hide: the whole
# cell as an obstruction on every layer but at its pins).
set lef_cell $env(CELL)
source layout/$lef_cell.tcl
load $lef_cell
select clear
file mkdir build
lef write build/$lef_cell.lef -hide
quit -noprompt
