# Layout of the macro (rapdual_macro)

`layout/rapdual_macro.tcl` draws `rapdual_macro`, Rapdual's analog part as one cell with pins:
it sources each block's own script (core.tcl and, through it, bias, opamp, comparator and
cmpfilt; inmux, rint, cint, rstsw) in one Magic session, places the five cells, joins them
with short straps and puts every port on the boundary. `make macro` writes
`build/rapdual_macro.gds` and the LEF abstract `build/rapdual_macro.lef` (layout/lef.tcl,
Magic's `lef write -hide`); neither is committed. Its schematic is
`netlist/rapdual_macro.spice`: rapdual's five cells with the drawn rint in place of rint_tc,
whose restoring elements (a B source, a noise copy) a layout can't hold; at 27 C they move R
by 0.5 %. Checked whole by `signoff/macro.toml`.

## Floorplan (192.3 x 234.8 um, origin at the south-west corner)
North to south:
- the core (188.2 x 81.9 um), as drawn for signoff/core.toml;
- a gap of 52 um: the multiplexer on the west (turned on its side, transposed: its selects
  face the west edge, rfar faces north), rint on its side east of it (a at its west end,
  b at its east end: notes/layout-rint.md), the
  reset switch east of vg's column;
- cint (189.1 x 97.8 um), its plates' pins on its north edge under the column.

vg, out and vcm leave the op-amp's pins (metal2 at x 96, inside the core: the op-amp's left
edge) by via stacks onto three metal4 columns at x 94.9, 96.1 and 97.3 (core coordinates),
which run straight down through the gap: vg picks up rstsw's vg (metal2 strap), rint's b
(metal2 strap) and ends on cint's top pin; out picks up rstsw's out (metal3 strap) and ends
on cint's bottom pin; vcm ends on a metal3 rail under rstsw that feeds rstsw's vcm and runs on
to the vcm pin on the east edge. In the core the columns cross only the op-amp's channel
tracks; in the gap they pass over rint's east end (its poly and metal1). vg's route from the
op-amp to cint is about 95 um of metal4 in all. clk (the comparator's, north-west in the core)
and the selects (west edge) stay at least 45 um from it.

Supplies: two metal4 trunks down the west edge (vss at x -2.4, vdd at -1.0 before the origin
moves), tied to the core's vss (its bias ring's west side) and vdd (its metal2 track at
y 18.3); metal3 rails along the gap's top (vdd, vss) to the multiplexer, rint's ring and the
reset switch; cint's ring from the vss trunk. clk and cmp leave the comparator north on
metal5 (a via stack on each pin), over the comparator's loads.

## Pins (after the origin moves to the south-west corner; the LEF's rectangles)

| pin | direction | layer | side |
|---|---|---|---|
| vdd | inout (supply) | metal4 | west |
| vss | inout (ground) | metal4 | west |
| vin | input (analog) | metal3 | west |
| vrefp | input (analog) | metal3 | west |
| vcm | input (analog) | metal3 | east |
| clk | input | metal5 | north |
| sel_in, sel_gnd, sel_ref | input | metal3 | west |
| rst_int | input | metal2 | east |
| cmp | output | metal5 | north |

## Traps met and fixes
1. `layout/write.tcl` kept the cell to write in a global `cell`; the macro's placement loop set
   `cell` too, and the run wrote `build/rstsw.gds`. Fix: the driver's variable is `write_cell`.
2. The LEF first came out as the core's (`MACRO core`, 188.2 x 82.0 um): the origin's move
   left the core instance selected, and `lef write` takes the selection's cell. Fix:
   layout/lef.tcl clears the selection before writing.
3. LVS, first run: vg was on vdd and rint's a on vss. rstsw's vdd was reached by a via1 placed
   on its vdd pin, which lies beside its vg pin: the via's metal2 pad overlapped the vg pin.
   And rint's ring was strapped to the vss rail by a metal2 riser that crossed a's metal2 exit.
   Fixes: rstsw's vdd via moved to the rail's east end, clear of the switch's metal2; rint's
   ring reaches the vss trunk on metal4 over the multiplexer, below a's exit.
4. LVS, second run: the vss pin was drawn 1.3 um above the end of the vss trunk, so the port
   floated and the core's ground came out as an "untied_substrate" net. Fix: the pin on the
   trunk.
5. DRC: the two metal4 trunks 0.2 um apart (met4.2); rfar's metal3 0.05 um from the
   multiplexer's rfar metal3 at its edge, and its via2 0.25 um from the vss rail (met3.2).
   Fixes: trunks 1.4 um apart; rfar joins the multiplexer's rfar on metal3 directly, with the
   rails moved 0.1 um north.

## Results
From the final CI run (`.ci/run` on a clean clone of 9301a21, 2026-12-26 02:36 UTC; its
`signoff run signoff/macro.toml`): SIGNOFF PASS macro: DRC clean in the kit's KLayout deck and
Magic's full rules; LVS of the whole (core and four leaves, 238 devices and 11 ports) matches;
the LEF's three checks pass (size, each pin on its own net's metal, all metal under a pin or an
obstruction); the planted fault macro_rint_open (rint's b left off vg's column) fails LVS as it
should. rapdual_macro.area_um2 = 45134.
- macro_convert_075: 0.75 V converts to 192 (code_err_lsb 0) on the whole extracted macro at
  tt, N2 96, PRE_RD 59, 6.59 uW.
- vg_caps (the extraction's wiring capacitors on vg): 38.88 fF to vss, 246.4 fF to out (cint's
  bus and joins over its sheet, and Magic's count of metal4 over the MIMs: notes/layout-cint.md),
  0 to clk, the selects and rst_int, 0.13 fF to the switches' logic (rstsw's rstb and rsti,
  inside the switch), none to the comparator's own nets, 14.2 fF to other nets (vcm 6.0 and the
  op-amp's own nets d1 2.9, o1 1.7, tail 1.3 fF, inside the op-amp; rstsw's middle node
  0.45 fF; rint's inner nodes about 0.4 fF in all). Row vg_switching_cap: 0.13 fF against 1 fF.
- The gap's east half (about 84 x 52 um) holds only the vcm and rst_int rails: the gap's height
  is the multiplexer's length on its side (49.8 um), and rint's b must meet vg's column at
  x 95, so rint and the multiplexer share the west half. A shorter multiplexer would take
  about 4 % off the macro.
