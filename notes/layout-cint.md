# Layout of cint

`layout/cint.tcl` draws `cint` (top bot vss) in Magic from the kit's generator;
`make build/cint.gds` writes it. Checked alone by `signoff/cint.toml`.

## Floorplan (cell 189.1 x 97.8 um, origin at its south-west corner)
- 18 units of `sky130_fd_pr__cap_mim_m3_1 w 28.72 l 28.72 ccov 10`: one generated cell,
  placed 18 times as XC01 .. XC18 (row by row from the south-west), 6 columns by 3 rows.
  Placed units rather than one arrayed call (nx 6 ny 3): the generator's array spaces its
  units by its own 1.2 um (end_spacing, cap_spacing), 31.78 x 30.32 um; placed, the pitch is
  set by the rules that bind: 30.8 um across (the unit's bottom contact, a via3 and metal4
  strip at its east edge, 0.635 um from the next unit's metal4) and 29.56 um up (capm to capm
  0.84 um, capm.2a). Either way the extraction gives 18 devices of 28.72 x 28.72 um; LVS
  matches them to the schematic's 18.
- bot: one metal3 sheet (x 2.265 .. 186.845, y 2.265 .. 93.545) under all the units, so that
  every capm sits inside one metal3 shape (Magic's capm.11 allows metal3 that surrounds the
  cap), carried north under the top plates' bus. The generator's bottom contacts (metal4
  strips on bot) are left in place, unconnected to anything else.
- top: each unit's top-plate contact is a strip 2.83 um wide (10 % of the plate) down the
  middle of the plate, full length; metal4 joins them across the row gaps into one column a
  unit column, and a metal4 bus 2 um wide along the north edge (y 91.045 .. 93.045, over the
  sheet) joins the six columns. Only top's pin (a metal4 riser, a via3, a metal3 stub) lies
  outside the sheet.
- vss: a substrate ring (the generators' `sky130::guard_ring`, p+ tap, metal1 on its west and
  east sides) 2 um outside the sheet on the west, east and south, 4 um on the north.
- Pins: top metal3 x 91.055 .. 92.055, y 94.195 .. 97.81 (north edge); bot metal3
  x 96.555 .. 98.555, y 93.045 .. 97.81 (north edge, a tongue of the sheet); vss metal1
  x 0 .. 0.38, y 45.385 .. 47.385 (west edge, on the ring's side, which runs the whole height;
  the east side is the same net).

## Traps met and fixes
1. Magic counts metal4 over metal3 inside each MIM (notes/layout-core.md, trap 9): its capm
   is on a plane of its own and does not shield, so the top plate's metal4 couples to the
   bottom plate at 84.03 aF/um^2 (and 70.52 aF/um of edge) on top of the device itself. In
   silicon the capm plate, which is top's own net, lies between them. With the generator's
   full contact coverage (ccov 100: metal4 28.33 x 28.33 um a unit) the extraction put
   1410 fF of wiring between top and bot (18 x 802.6 um^2 x 84.03 aF = 1214 fF of it by area):
   `signoff run signoff/cint.toml -j 2 --out build/signoff_cint_cc100` (2026-12-26) gave
   cint_pf 31.43 pF tt, 35.10 ss_cold, 27.96 ff_hot, and the row failed at ss_cold (max 34.2).
   Fix: the generator's ccov 10, a contact strip 2.83 um wide over the plate's full length
   (80 um^2 of contact a unit); the silicon's capacitor is the same, and the extraction's
   top-bot wiring falls to 240 fF. `signoff extract` on scratch GDS of the same script at other
   coverages (scratch configurations under /tmp, 2026-12-26):

   | ccov (%) | top-bot (fF) | bot-vss (fF) | top-vss (fF) |
   |---|---|---|---|
   | 100 | 1410.3 | 239.1 | 16.3 |
   | 50 | 749.6 | 246.8 | 19.9 |
   | 25 | 429.1 | 253.3 | 25.1 |
   | 10 (drawn) | 239.6 | 253.3 | 24.4 |
   | 2 | 138.9 | 253.3 | 24.0 |

   Linear in the coverage, about 12.6 fF a percent; extrapolated to no metal4 over the
   MIMs, about 114 fF: the bus and the column joins over the sheet, their edges and the riser,
   which are real. Of the drawn 240 fF, about 126 fF is still the counted metal4 over the
   MIMs.
2. The pins first ended at the ring's p+ tap (y 80.805 in the first cut's coordinates), but
   the generator's ring paints p-well 0.18 um beyond the tap, so the pins did not reach the
   cell's outline. Fix: the outline is read after the ring (`select top cell`, `box values`)
   and the pins drawn to it; the cell's origin moved to its south-west corner.
3. Not fixed, reported: Magic gives top 24.4 fF to vss although the sheet lies under all of
   top but its pin. An isolated unit (ccov 10) extracts 1.04 fF from its top plate to the
   substrate whether the metal3 round it is 0.2 um or 20 um wide: part of the metal4 edges'
   fringe goes to the substrate through the metal3 in Magic's model. Its pin alone adds
   under 0.1 fF (extracted with and without it).

## Results
- `signoff run signoff/cint.toml -j 2 --out build/signoff_cint` (2026-12-26): SIGNOFF PASS
  cint: 5 passed (lock, drc, lvs, pex, spec); drc no violation (the kit's KLayout deck and
  Magic's drc(full)); lvs 18 devices and 3 ports match; pex 517 fF of wiring;
  cint.area_um2 = 18481.
- Row cint_capacitance (cint_value.cint_pf, 26.0 .. 34.2 pF): tt 30.269, ss_cold 33.940,
  ff_hot 26.793 pF. The schematic alone: 30.005, 33.676, 26.529 pF (rc_value --schematic).
- cint_value's plate loads, the same at the three corners (wiring only): cint_top_ff 24.37 fF,
  cint_bot_ff 253.3 fF (the schematic's estimate was 214 fF).
- Extracted wiring by pair: top-bot 239.6 fF, bot-vss 253.3 fF, top-vss 24.4 fF. top has no
  other neighbour in the cell.
- In the converter (a scratch copy of signoff/rapdual.toml with a `cint` [[cell]]:
  layout build/cint.gds, parasitics "c"; the reference is signoff/rapdual.toml, cint's
  schematic without Cbot; the core extracted in both; 2026-12-26):

  | `signoff sim ... BENCH --corner C` | cint extracted | cint schematic |
  |---|---|---|
  | rc_value tt: cint_pf, rc_us | 30.269, 602.19 | 30.005, 596.94 |
  | rc_value ss_cold | 33.940, 922.15 | 33.676, 914.98 |
  | rc_value ff_hot | 26.793, 378.67 | 26.529, 374.94 |
  | convert tt, vin 0.75 (`--at tm=0 --samples 0`): code, pre_rd, out_peak_v | 192, 59, 1.2031 | 192, 59, 1.2037 |
  | convert ss_cold, vin 0: code, n2, pre_rd, out_peak_v | 0, 288, 60, 1.2814 | 0, 288, 60, 1.2824 |
  | convert ff_hot, vin 0: code, n2, pre_rd, out_peak_v | 1, 287, 58, 1.5041 | 1, 287, 58, 1.5072 |

  The extracted cint raises RC by 0.9 % (0.264 pF, about half of it the metal4 count of
  trap 1): the ss_cold end of rc_time_constant (pending) moves from 915 to 922 us; the
  ff_hot run-up peak falls 3 mV.

## For the macro
- Metal3 density: the kit's KLayout density deck (met_min_ca_density.lydrc) wants at least
  40 % of the area clear of metal3 over a finished tile (m3.pd.1d). cint alone misses it
  (scratch configuration with `density = true`, `--only drc`, 2026-12-26): the sheet covers
  about 91 % of the cell (16 850 of 18 481 um^2), and the MIMs alone need metal3 under
  about 82 % of it (18 x 29.0 x 29.0 um: each capm and capm.3's 0.14 um round it). It is a
  tile rule, which cint.toml does not run on a leaf; the macro's and the chip's metal3 must
  leave room for that.
- Route nothing across cint on metal4 or metal5: in silicon it would couple to the capm plates
  (vg) and Magic would count it against the metal3 sheet (out) instead.
