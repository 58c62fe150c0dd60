# Layout of core: first cut (bias drawn)

`layout/core.tcl` draws `core` in Magic from the kit's device generators and writes
`build/core.gds` (`make layout`). So far it holds the bias cell only; the op-amp and
comparator sections are empty and commented.

## Organisation
- Helpers: `rect`, `via1` (0.26 um cut, 0.36 um metal1/metal2 pads), `vwire`/`hwire`, `pin`
  (metal, label, port), `gen` (one generator cell, and where its gate's centre lies in it),
  `dev` (place a unit by its gate centre, name the instance), `ring` (the generators' own
  `sky130::guard_ring`, with mcon and metal1 on the left and right sides only).
- Cells: `bias_rstring` (the resistor and its end straps), `bias`, `core` (places `bias`
  at the origin and labels the ports). Each later block gets its own cell, placed in `core`.
- Wiring: metal1 vertical (device strips, trunks between the rows), metal2 horizontal (a
  track per net across a row, via1 only on the strips of that net). Ring tops and bottoms
  are local interconnect only, so trunks cross them on metal1.

Bias floorplan, bottom to top (71.8 x 25.1 um):
- the resistor string, turned 90 degrees: 4 bars, strapped in series at the ends;
- the NMOS row in a substrate ring: D M2a-d M1 M2e-h D at 3 um pitch, with M1 in the middle
  of the eight M2 units; then the start-up capacitor Ms3. The gate bar (ng) joins the top
  contacts; M1's drain rises into it;
- the PMOS row in an n-well with an n-tap ring: D M5 M3 M4 M6 D at 9.2 um pitch, with the
  mirror M3/M4 side by side, then Ms2 and Ms1. The pg gate bar joins the top contacts;
  M4's drain rises into it. M3's drain drops straight onto the NMOS gate bar.
- Every MOS has the same orientation (drain left, gate contact on top). Dummies have all
  of their terminals on their supply, so LVS drops them as shorted.

## Generator calls (parameters that mattered)
- `sky130_fd_pr__nfet_01v8 w 8 l 2 nf 1 guard 0 topc 1 botc 0` (units and dummies, one cell);
  `w 2 l 2` for Ms3. `pfet_01v8 w 4 l 8` (mirror, outputs, dummies), `w 0.5 l 4` (Ms2),
  `w 0.42 l 1` (Ms1), same options; the pfet cells paint their own n-well.
  With `botc 0`, the cell origin is not the gate's centre (0.155 um off for nfet, 0.18 um
  for pfet): `gen` measures the gate (`select area nfet`, `select bbox`) and `dev` corrects.
- `sky130_fd_pr__res_high_po_0p35 w 0.35 l 66 nx 4 guard 1 viagb 100`: 4 bars at 0.83 um
  pitch in a substrate ring; extracted as l = 66 each.
- `sky130::guard_ring` with `$sky130::ruleset` and `psd psc psub` (NMOS) or `nsd nsc nwell`
  (PMOS, which paints the n-well over the whole ring), `viagl 100 viagr 100`.

## Traps met and fixes
1. `cellname list self` gives the selected cell, and after `getcell` that is the new
   instance. `gen` went back to the rotated resistor cell rather than `bias`, and the whole
   bias was painted into it: 291 Magic errors and a 210 um tall drawing. Fix: `cellname list window`.
2. The resistor ring with mcon on two sides (`viagb` and `viagr`): the two mcon strips meet
   at the corner and fail mcon.1, mcon.2 and met1.1. Fix: mcon on one side only. Bar 4's vss
   end is strapped down to that side.
3. The generator's ring-side metal1 stops (gh - 0.17)/2 from the centre, short of the
   corner. The link from the resistor ring stopped 0.085 um below it (met1.2). Fix: the
   link overlaps the side.
4. A second `gds write` in one Magic session leaves out the poly resistor implant RPM
   (86/20). The GDS first wrote `bias.gds`, then `core.gds`. In `core` the resistors were
   extracted as res_generic_po, and LVS of `core` failed. `bias.gds`, written first, passed. A second write of the same cell
   also lacked RPM. Fix: the script writes one GDS a run. For the scratch check of `bias`, its tree
   is copied out of `core.gds` unchanged (KLayout, `SaveLayoutOptions.select_cell`).

## Results (scratch configurations outside the project, kind analog)
- `signoff run /tmp/lay/bias.toml --only drc,lvs,pex` (bias, tree cut from build/core.gds):
  drc no violation (the kit's KLayout deck and Magic's drc(full)); lvs: 20 devices and
  4 ports match; pex 134.2 fF of wiring. bias.area_um2 = 1802.
- The same on `build/core.gds` against a scratch `core` holding only the bias, with its
  ports (vdd vss ib_op ib_cmp): drc clean, 20 devices and 4 ports match.
- Wiring capacitance by net (fF, each capacitor counted at both ends): vss 84.0, vdd 82.5
  (57.9 between them), pg 41.1, ng 28.1, nr 20.6, x 6.9, ib_op 1.1, ib_cmp 1.2.
- Extracted bias inside the benches (a scratch copy of the configuration with the bias's
  layout key, op-amp and comparator as schematics): bias_op tt 0.25872 uA an output
  (schematic 0.25873), supply 1.035 uA, line 0.94 %; supply 0.747 to 1.429 uA over the five
  corners. bias_startup: iref_ratio = 1 at all five corners, for both ramps.

## Not done yet
- The op-amp and comparator cells. Until they are placed, `core`'s labels are the bias's
  ports, and a `core` checked against the project's `core` schematic cannot match.
- Area: the space right of the NMOS ring (about 30 x 11 um) is empty.
