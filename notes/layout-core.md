# Layout of core: first cut (bias drawn)

`layout/core.tcl` draws `core` in Magic from the kit's device generators and writes
`build/core.gds` (`make layout`). It holds the bias and the op-amp; the comparator section is
empty and commented, with its room kept in `core`.

## Organisation
- Helpers: `rect`, `via1` (0.26 um cut, 0.36 um metal1/metal2 pads), `vwire`/`hwire`, `pin`
  (metal, label, port), `gen` (one generator cell, and where its gate's centre lies in it),
  `dev` (place a unit by its gate centre, name the instance), `ring` (the generators' own
  `sky130::guard_ring`, with mcon and metal1 on the left and right sides only).
- More helpers for the op-amp: `via2`, `via3` (0.5 um pads), `lbl` (a net name that is no
  port), `gbar` (a gate bar at the gate-contact level), `riser` (a drain strip up into its
  gate bar: a diode), `dtie` (a dummy's gate to its source strip), `sl`/`sr` (strip centres).
- Cells: `bias_rstring` (the resistor and its end straps), `bias`, `opamp`, `core` (places
  `bias` at the origin and `opamp` right of it, straps them and labels the ports).
- Wiring: metal1 vertical (device strips, trunks between the rows), metal2 horizontal (a
  track per net across a row, via1 only on the strips of that net). Ring tops and bottoms
  are local interconnect only, so trunks cross them on metal1.

Bias floorplan, bottom to top (75.8 x 25.2 um):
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
- `sky130_fd_pr__res_high_po_0p35 w 0.35 l 70 nx 4 guard 1 viagb 100`: 4 bars at 0.83 um
  pitch in a substrate ring; extracted as l = 70 each. The end straps and the cell's place
  follow `rl` (the segment length): at 66 um the end pads sat at |y| = 33.2 .. 34.8.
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
- Bias at l = 66 um (first cut): `signoff run /tmp/lay/bias.toml --only drc,lvs,pex` (bias,
  tree cut from build/core.gds): drc no violation (the kit's KLayout deck and Magic's
  drc(full)); lvs: 20 devices and 4 ports match; pex 134.2 fF of wiring. bias.area_um2 = 1802.
- Bias at l = 70 um: the same check (`/tmp/lay2/bias.toml`, `--out build/lay2_bias`): drc no
  violation, 20 devices and 4 ports match, 134.2 fF, bias.area_um2 = 1902.5.
- The same on `build/core.gds` against a scratch `core` holding only the bias, with its
  ports (vdd vss ib_op ib_cmp): drc clean, 20 devices and 4 ports match.
- Wiring capacitance by net (fF, each capacitor counted at both ends): vss 84.0, vdd 82.5
  (57.9 between them), pg 41.1, ng 28.1, nr 20.6, x 6.9, ib_op 1.1, ib_cmp 1.2.
- Extracted bias inside the benches (a scratch copy of the configuration with the bias's
  layout key, op-amp and comparator as schematics): bias_op tt 0.25872 uA an output
  (schematic 0.25873), supply 1.035 uA, line 0.94 %; supply 0.747 to 1.429 uA over the five
  corners. bias_startup: iref_ratio = 1 at all five corners, for both ramps.

## Op-amp (cell `opamp`, 92.0 x 59.1 um, opamp.area_um2 = 5433)
Floorplan: three bands in one column, a metal1 trunk channel (x 0 .. 4) left of them.
- NMOS band (substrate ring, 53.4 x 22.3 um): eight rows of series stacks, two 1.1/20
  units a row at 21 um pitch, row pitch 2.6 um, bottom to top M7b M5b M10b Mn Mb M10a M5a
  M7a: M7, M5 and M10 pairs symmetric about the diode Mb and its copy Mn. Unit 1 (drain)
  left, unit 2 (source on vss) right, joined by a metal1 jumper; gates on a bar over each
  row, the bars on a local ib trunk. Left of the rows, next to the channel: D M9 M9b D
  (16/1 at 2 um pitch), their sources on M10a's / M10b's row tracks (s9, s9b).
- Pair band (own substrate ring, 55 x 10.1 um): 2.4/12 units at 13 um pitch,
  top row D M1a M2a D, bottom row D M2b M1b D: each side on a diagonal, so both centroids
  sit at the middle in x and y; dummies (all on vss) at the row ends. Per row, metal2 at the
  strips: o1 -0.9, tail -0.3, vss +0.3, d1 +0.9 (o1 and d1 apart); the left unit's gate by a
  via on its contact (+1.475, the row's pin track), the right unit's by a metal1 stub up to
  +2.15. inn and inp join the rows on two local trunks inside the ring.
- PMOS band (one n-well, n-tap ring, 86.2 x 21.2 um): mirror row D M3a M4a M4b M3b D M6a
  M6b M6c M6d D (16/2.5 at 3.7 um pitch: A B B A between dummies, M6 in the same row and
  well, same orientation); right of it the source stacks, series pairs of 4/20 on three
  rows Mpb, Mq, Mp (the diode Mq between the matched Mp and Mpb). d1 gate bar over M3a..M3b
  (both M3 drains rise into it), o1 bar over M6a..d; each leaves on a stub and metal2.
- Cc (23.6 x 23.6 um; its metal3 2.5 um right of the s9 island's centre) right of the pair and NMOS
  rings, under the source stacks. Bottom plate (metal3) on out by a metal3 tab up to the
  out bus (metal2 between the pair ring and the n-well); top plate (metal4) on s9, from
  M9's source row: metal2, via2, a metal3 island, via3, metal4 onto the plate from the left.
- Channel trunks, left to right: o1, pb, d1, tail, out (pb, a quiet bias net, between o1
  and d1). Pins on metal2 at the left edge: vdd 46.0, vss 6.9, inp 28.875, inn 33.075,
  out 36.7, ib 4.3 (um above the cell's origin).
- Inner nets carry the schematic's names (labels): o1 d1 tail s9 s9b pb and the stacks'
  middle nodes.

## Core
`opamp` at x = 78 right of the bias (core 170.2 x 62.1 um, core.area_um2 = 10564 so far).
Straps: ib_op to the op-amp's ib on metal3 (via2 on the pad, up out of the bias, along
y = 24, down the gap at x = 76.2); vss on metal2 from the bias's NMOS ring (right side) at
y = 6.9; vdd: the bias's vdd track on metal2 to x = 77, metal1 up to y = 46.0, metal2 in.
Ports labelled in core: vdd vss (the bias's places), vcm vg out (the op-amp's inp, inn, out
pins), ib_cmp (the bias's pad). The comparator's room: above the bias, x 0 .. 75, y 25 .. 65
(core grows to about 67 um tall), next to the op-amp's out and inp pins; ib_cmp can leave
its pad upwards on metal2 (x = 38.45), crossing the metal3 ib strap.

## Op-amp generator calls (parameters that mattered)
- All MOS `nf 1 guard 0 topc 1 botc 0`: `nfet_01v8 w 1.1 l 20` (stack units), `w 2.4 l 12`
  (pair and its dummies), `w 16 l 1` (M9, M9b, dummies); `pfet_01v8 w 16 l 2.5` (mirror,
  M6, dummies), `w 4 l 20` (source stacks). Unit geometry about the gate centre: strips
  (metal1) at x -+ (L/2 + 0.03 .. L/2 + 0.26), y -+ W/2; gate contact metal1 at
  y + W/2 + 0.16 .. 0.39 (nfet) or + 0.205 .. 0.435 (pfet), x -+ (L/2 - 0.02).
  Pitch L + 1 (nfet), L + 1.2 (pfet 16/2.5), 21 um (both 20 um units).
- `sky130_fd_pr__cap_mim_m3_1 w 23.6 l 23.6` (defaults): metal3 -+12.73 x -+12.0 about
  the cell origin, capm x -12.53 .. 11.07, top-plate metal4 x -12.335 .. 10.875; with
  `bconnect 1` it adds a via3 strip and a metal4 strip on the bottom plate (out) at its
  right edge (x 12.23 .. 12.71), so s9's metal4 enters from the left.
- `via2` 0.28 um and `via3` 0.32 um cuts (Magic's contact widths), 0.5 um pads.

## Op-amp traps met and fixes
5. Tcl's integer division: `$L/2` with L = 1 (M9) is 0, so the strip helpers put M9's
   dummy ties on the gate (met1.2 at the dummies). Fix: `/2.0` in every helper.
6. Pair dummies: the vss via pad at +0.9 ended 0.02 um below the dummy's gate-to-source tie
   (which starts at W/2 - 0.1), a notch (met1.2). Fix: vss at +0.3, away from the tie.
7. capm.11 in Magic's rules: a MIM cap keeps 1.34 um from unrelated metal3; the s9 island
   at 1.0 um failed. Fix: the cap 1 um further right (island to capm 2.0 um).
8. d1 and o1 side by side (adjacent tracks in the pair rows, adjacent channel trunks):
   14.2 fF between them, about 1 deg of phase margin. Fix: tracks reordered (o1 and d1
   at the two ends of each row), pb's trunk between theirs: 5.8 fF. M9 and M9b moved next
   to the channel (from right of the stacks), which took about 50 um of metal2 each off
   o1 and d1. Together +0.9 deg at tt, +0.7 deg at sf_cold.
9. Magic's extraction counts metal4 over metal3 inside the MIM (the tech's 84 aF/um^2; its
   MIM layers are on planes of their own, so capm does not shield): 49.6 fF from out to s9,
   parallel to Cc (+4.5 %), although the plate between them is s9 itself. The generator's
   standard drawing; left as it is and reported. In the benches it raises the phase
   margin (below).

## Op-amp results (scratch configurations, not committed)
- `signoff run /tmp/lay2/opamp.toml --only drc,lvs,pex --out build/lay2_opamp` (opamp cut
  from build/core.gds): drc no violation (KLayout deck and Magic drc(full)); lvs 37
  devices and 6 ports match (dummies dropped as shorted); pex 572.8 fF of wiring.
- `signoff run /tmp/lay2/core_now.toml ... --out build/lay2_core` (build/core.gds against a
  scratch `core` of bias + op-amp, ports vdd vss vcm vg out ib_cmp): drc no violation, 57
  devices and 6 ports match, 719.2 fF.
- Wiring capacitance by net (fF, each capacitor at both ends): vss 366.5, vdd 301.2,
  out 98.6, ib 79.4, s9 62.8, o1 53.9, d1 51.6, pb 48.4, tail 28.8, inp 21.4, inn 21.1,
  s9b 4.9, stack middle nodes 0.4 .. 1.2. Largest pairs: vdd-vss 219.6 (rings, wells),
  ib-vss 65.9 (the eight gate bars), out-s9 49.6 (trap 9), pb-vdd 31.8, out-vss 20.2,
  d1-vdd 17.7, o1-vdd 17.5, tail-vss 13.7, out-vdd 13.2. In core the ib strap adds
  9.3 fF (ib_op 89.8).
- opamp_ac with the extracted op-amp (a copy of signoff/rapdual.toml with an `opamp`
  [[cell]] layout key and parasitics = "c"; bias, comparator, cint as schematics),
  `signoff sim /tmp/lay2/rapdual_op.toml opamp_ac --corner C --out build/lay2_ac_*`,
  against `--schematic`:

  | corner | gain_db ext / sch | pm_deg ext / sch | ugf_hz ext / sch |
  |---|---|---|---|
  | tt | 98.52 / 98.52 | 76.9 / 80.5 | 749 k / 800 k |
  | sf_cold | 92.88 / 92.88 | 66.8 / 69.6 | 868 k / 933 k |
  | ss_cold | 96.47 / 96.47 | 80.2 / 83.6 | 598 k / 632 k |
  | ff_hot | 99.41 / 99.41 | 74.5 / 77.9 | 934 k / 1004 k |
  | ff_hot_low | 97.75 / 97.75 | 74.2 / 77.7 | 926 k / 995 k |

  No peaking at any corner. Where the 3.5 deg go (the run deck re-run with capacitors
  taken out of the extracted op-amp, tt / sf_cold): all of o1's and d1's wiring -3.3 / -2.7
  deg (of which to vdd -0.9, to vss -0.4), junction areas about -1.3 deg, the out-s9
  artifact +2.3 / +2.8 deg. Without that artifact the extracted pm would be 74.6 / 64.1 deg:
  at sf_cold under the 65 deg aim, above the 60 deg row.
- Levers if more margin is needed: shorter o1 and d1 in the PMOS band (their tracks cross
  the whole mirror row to reach Mp's and Mpb's drains, and o1 leaves M6's bar through the
  channel: about 80 and 60 um of metal2 there), e.g. the mirror beside the source stacks
  with M6 at the channel end.

## Not done yet
- The comparator cell; `core`'s clk and cmp ports come with it. Until then `core` cannot
  match the project's `core` schematic (the scratch check uses bias + op-amp).
- Area: right of the NMOS ring, below Cc, about 33 x 11 um, and between the rings and Cc,
  about 5 x 35 um, are empty.
