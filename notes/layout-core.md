# Layout of core: first cut (bias, op-amp, comparator drawn)

`layout/core.tcl` draws `core` in Magic from the kit's device generators and writes
`build/core.gds` (`make layout`). It holds the bias, the op-amp and the comparator; the whole
core is DRC clean and matches `netlist/core.spice` in a scratch check (below).
`make doc/core-layout.png` draws the picture (`layout/core_png.py`, KLayout in batch).

## Organisation
- Helpers: `rect`, `via1` (0.26 um cut, 0.36 um metal1/metal2 pads), `vwire`/`hwire`, `pin`
  (metal, label, port), `gen` (one generator cell, and where its gate's centre lies in it),
  `dev` (place a unit by its gate centre, name the instance), `ring` (the generators' own
  `sky130::guard_ring`, with mcon and metal1 on the left and right sides only).
- More helpers for the op-amp: `via2`, `via3` (0.5 um pads), `lbl` (a net name that is no
  port), `gbar` (a gate bar at the gate-contact level), `riser` (a drain strip up into its
  gate bar: a diode), `dtie` (a dummy's gate to its source strip), `sl`/`sr` (strip centres).
- For the comparator: `rbx`/`rpair`/`rjump` (load bar centres, metal1 straps between
  neighbours, metal2 jumps), `nunit`/`punit` (a unit by its diffusion edge on the row),
  `nto`/`pto` (a strip run to a track level with via1), `nup`/`pdn`/`gcol` (gate stubs up,
  down, a straight NMOS-to-PMOS gate column), `nbar`/`pbar` (gate bars), `trk` (a metal2
  track), `m3v` (a metal3 vertical with via2 at given levels), `ax` (x mirrored about the
  latch's axis).
- Cells: `bias_rstring` (the resistor and its end straps), `bias`, `opamp`, `cmp_rload` and
  `cmp_pair` (the comparator's loads and input pair, each drawn upright and placed turned),
  `comparator` (drawn in core's coordinates, placed at the origin), `core` (places `bias` at
  the origin, `opamp` right of it and `comparator`, straps them and labels the ports).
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
`opamp` at x = 78 right of the bias (core 170.2 x 62.1 um, core.area_um2 = 10564 before the
comparator; 170.2 x 81.9 um, 13942 with it).
Straps: ib_op to the op-amp's ib on metal3 (via2 on the pad, up out of the bias, along
y = 24, down the gap at x = 76.2); vss on metal2 from the bias's NMOS ring (right side) at
y = 6.9; vdd: the bias's vdd track on metal2 to x = 77, metal1 up to y = 46.0, metal2 in.
Ports labelled in core: vdd vss (the bias's places), vcm vg out (the op-amp's inp, inn, out
pins), clk and cmp (the comparator's clk gate column and out vertical); ib_cmp is an inner
net. Comparator straps in core: ib_cmp up from its pad on metal2 (x = 38.45, crossing the
metal3 ib strap) to y = 24.8 and left to the comparator's ib (metal3, x = 21.5); the
comparator's inp to the op-amp's out pin (metal2, y = 36.7) and its inn to vcm (metal2,
y = 28.875); its edge trunks (metal3, vdd at x = 0, vss at x = 0.8) down to the bias's PMOS
ring (its vdd track, y = 17.95) and NMOS ring (left side, y = 12.5): the comparator's
supplies are joined to the bias's on metal, not only through the substrate.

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

## Comparator (cell `comparator`, drawn in core's coordinates, 138.1 x 55.2 um bounding box,
comparator.area_um2 = 7617 as cut; in core it adds 20 um of height)
Floorplan (x, y in core). Everything that carries the decision is a mirror image about one
vertical axis, x = 34.0:
- Input pair (cell `cmp_pair`, drawn upright like the op-amp's pair and placed turned by 90
  degrees; ring x 11.8 .. 57.1, y 25.8 .. 40.2): 20/2 units at 3 um pitch, rows D M1a M2a D
  and D M2b M1b D (each side on a diagonal, dummies on vss). Row tracks: bottom row tail -6,
  vss -2, xb +2, xa +6; top row xb -6, xa -2, vss +2, tail +6 (um about the gate centre), so
  that xa's and xb's trunks are equally long (13.8 um) and mirror images about the axis;
  trunks xb, tail, xa along its top (y 41.4, 42.1, 42.8); inp and inn trunks inside the ring
  run out of its right end (y 38.5, 39.2) as the pins, 20 um left of the op-amp's pins.
- Latch block above it, one substrate ring (x 1.8 .. 60.7, y 43.8 .. 53.6) and one n-well
  (x 22.0 .. 60.7, y 55.95 .. 61.15). NMOS diffusion tops aligned (y 52.2, gate contacts on
  top), PMOS bottoms aligned (y 56.95, gate contacts at the bottom): a gate shared by an NMOS
  and the PMOS above it is one straight metal1 column across the channel.
  - Left: tail and ib units Mt1 Mt2 Mib Mt3 (1/4, 5 um pitch, no dummies), gates on one bar,
    Mib's drain up into it.
  - StrongARM as two mirror halves, unit k of a half at 34.0 -+ 1.7 k, Ms0 on the axis:
    NMOS k 1 Ms1b/Ms2b, 2 Ms1a/Ms2a, 3 Ms3b/Ms4b, 4 Ms3a/Ms4a, 5 dummy; PMOS above them
    k 1 Mr1/Mr2, 2 Mr3/Mr4, 3 Ms5b/Ms6b, 4 Ms5a/Ms6a, 5 dummy; Ia/Ib at 34.0 -+ 10.4.
    Side 1 (d1, o1, gate xb on Ms1, the o2 columns of Ms3/Ms5) left, side 2 right. Each
    pair's two units sit side by side with opposite orientation (Ms1b drain outer, Ms1a
    drain inner), so each side has one unit of each orientation.
  - Right of Ib: the logic as seven CMOS columns at 1.9 um pitch: Mci, Na1, Na2, Nb1, Nb2,
    Bo1, Bo2 (NOR PMOS in series over na, nb).
- Loads (cell `cmp_rload`, upright and placed turned; x 32.1 .. 137.9, y 63.6 .. 79.8, over
  the op-amp's top right): 18 bars of res_high_po_0p35 l = 100 at 0.83 um pitch in one
  substrate ring, bars 0 and 17 dummies (both ends on the ring), bars 1 .. 16 in the order
  A B B A A B B A A B B A A B B A (A = Ra): both loads' centroids in the middle and the same
  neighbours. Straps: neighbours on metal1, pairs with two bars between on metal2 (B's jumps
  at the bottom ends, A's at the top, so they never cross). vdd enters bars 1 and 2, xa
  leaves bar 16 and xb bar 15 at the same end, on the axis (x 34.6, 33.4).
- Ca (x 40.0) and Cb (x 28.0, placed mirrored, `getcell ... h`) over the loads' left end,
  y 70: bottom plates joined across the axis on metal3 and tied to the loads' ring; top
  plates down on metal4 to via3 on the tops of the xa, xb verticals.
- Levels (metal2): below the NMOS row t1 vss, t2 s, t3 d (d1 left, d2 right), t4 o, t5
  o1b/o2b, t6 o1b on to the logic; channel c1 clkb, c2 o1 across to side 2's columns, c4 o2
  across to side 1's, c5 clkb (c1 and c5 alike about the axis, so o1 and o2 have the same
  neighbours); above the PMOS row p1 vdd, p2 o, p3 d and the logic outputs. Metal3 verticals
  join the levels (d and o of each half, the logic outputs, xa/xb at 34.0 -+ 2.55 from the
  pair's trunks up through Ms2's/Ms1's gate bar to the loads). clkb: from the clock
  inverter's vertical up to metal4 at y 61.2 (a line symmetric about the axis, x 18 .. 50),
  down the axis on metal3 to c5.
- Left edge: vdd (metal3, x 0) up to p1, on to the loads' vdd on metal3 at x 20; vss
  (metal3, x 0.8) up to the loads' ring, tapping the pair's ring, the latch ring and the
  MIMs' plates. Inner nets labelled with the schematic's names in the comparator cell
  (labels inside `cmp_rload` did not name nets, trap 10).

## Comparator generator calls
- `nfet_01v8 w 20 l 2` (pair), `w 1 l 4` (tail, ib), `w 2 l 0.3` (Ms0), `w 4 l 0.5` (Ms1,
  Ms2), `w 2 l 0.5` (Ms3, Ms4, latch dummies), `w 0.42 l 0.15` (logic), all `nf 1 guard 0
  topc 1 botc 0`; `pfet_01v8 w 1 l 0.5`, `w 0.42 l 0.35`, `w 0.84 l 0.35`, all `topc 0 botc 1`
  (gate contact at the bottom). Gate contact metal1 for L < 0.5 is 0.29 .. 0.31 um wide
  (L/2 - 0.02 holds only from L = 0.5 up).
- `res_high_po_0p35 w 0.35 l 100 nx 18 guard 1 viagb 100 viagt 100` (mcon on the two end
  sides do not meet); the generator has no dummy option for this resistor. End pads: metal1
  0.25 um wide at |y| 49.945 .. 52.05 about the cell.
- `cap_mim_m3_1 w 4.74 l 4.74` (first cut; now 3.6, below): capm x -3.1 .. 1.64, metal3 -+3.3 x -+2.57, top-plate metal4
  x -2.905 .. 1.445; orientation `h` mirrors it.

## Comparator traps met and fixes
10. Labels placed inside a child cell (`cmp_rload`'s ra1 .. rb7) did not name the nets of
    the flattened extraction (net_... names). Fix: the labels in the comparator cell.
11. Gate-input tracks were drawn from the source net's vertical rightwards only; o2's
    columns (left of its vertical) and qb's were left open (LVS: two isolated gate nets).
    Fix: each track spans all of its vias.
12. Interleaved StrongARM (Ms1/Ms2 and Ms3/Ms4 as D A B B A D rows, one track per net): LVS
    matched, but d1 and d2, o1 and o2 got tracks of different lengths and neighbours:
    o1-clkb 1.36 / o2-clkb 0.66 fF, o1-d2 1.28 / o2-d1 0.67, d1-vss 2.95 / d2-vss 1.96,
    xb-clkb 0.65 / xa-clkb 0.28. cmp_tran with the extracted comparator decided +1 mV as 0
    twice at tt and at ss_cold (4 errors, no delay). The same tt deck with every capacitor
    averaged with its mirror (xa-xb, d1-d2, o1-o2 swapped) made no error. Cause: at the
    decision a few tenths of a fF of unequal coupling to clkb, d or o outweighs 1 mV at the
    input (about 7 mV at xa/xb). Fix: the mirror halves above; afterwards the matched pairs'
    couplings differ by 0.15 fF at most (o1, o2 12.1 / 12.1 fF; d1, d2 7.8 / 7.8; xa, xb
    22.4 / 22.4), and tt made no error.
13. xa and xb wiring: the first floorplan (pair right of the room, loads' exits at the left
    end of core, MIMs left of the pair on 25 .. 34 um of metal4, full-length pair trunks)
    gave xa 31.4, xb 33.6 fF. Moving the pair under the latch's axis, the loads' exits over
    it, the MIMs beside the exits and the drain tracks to the middle of the pair: 22.4 fF
    each: to vss 9.8, tail 4.7, inp/inn 3.0, d 0.6. By the geometry (not split by a run):
    the pair's 20 um drain strips 0.48 um from the dummies' and the tail strips, the trunks
    and verticals, and inside each MIM the metal4-over-metal3 count of trap 9 (18.9 um^2 of
    top plate, about 1.6 fF).
14. Two via2 pads 0.6 um apart on a 0.3 um metal3 wire leave a 0.1 um notch (met3.2); the
    xa stub between two pads likewise. Fix: those wires 0.5 um wide.
15. capm.11: a via2 pad on the MIMs' bottom-plate join, partly outside the join, counts as
    unrelated metal3 within 1.34 um of Cb's capm. Fix: the via2 wholly inside the join.

## Comparator and core results (scratch configurations under /tmp, not committed)
- `signoff run /tmp/lay3/comparator.toml --only drc,lvs,pex --out build/lay3_cmp` (the
  comparator's tree cut from build/core.gds): drc no violation (KLayout deck and Magic
  drc(full)); lvs 61 devices and 7 ports match (the two dummy bars dropped as shorted);
  pex 208.5 fF.
- `signoff run /tmp/lay3/core.toml --only drc,lvs,pex --out build/lay3_core` (build/core.gds
  against netlist/core.spice with bias, opamp and comparator): drc no violation; lvs 118
  devices and 7 ports match; pex 935.1 fF; core.area_um2 = 13942.
- Wiring capacitance by net in core (fF, each capacitor counted at both ends), comparator's
  nets: tail 29.7, xa 22.4, xb 22.4, ib_cmp 14.3, o1 12.1, o2 12.1, clkb 10.8, o1b 9.1,
  d1 7.8, d2 7.8, s 6.8, q 5.7, o2b 5.2, qb 4.6, ob 4.0, cmp 2.5, nb 1.6, na 1.5, clk 1.0,
  the loads' inner nodes 1.2 .. 2.1 each; out (the op-amp's out and the comparator's inp)
  114.8 (98.6 with the op-amp alone), vcm 38.3 (21.4).
- Benches on the extracted core (a copy of signoff/rapdual.toml with a `core` [[cell]],
  layout build/core.gds, parasitics "c"; `signoff sim /tmp/lay3/rapdual_core.toml BENCH
  --corner C`):

  | bench, corner | extracted core | schematic |
  |---|---|---|
  | opamp_ac tt: gain_db, pm_deg | 98.52, 76.5 | 98.5, 80.5 |
  | opamp_ac sf_cold: gain_db, pm_deg | 92.88, 66.4 | 92.9, 69.6 |
  | bias_startup tt: iref_ratio (1 us and 1 ms ramps) | 1, 1 | 1 |

  The op-amp alone extracted gave 76.9 / 66.8 deg; the comparator's input and strap on out
  take 0.4 deg more.
- cmp_tran on the extracted comparator (a copy with a `comparator` [[cell]], layout cut from
  build/core.gds), against the schematic runs:

  | corner | errors | delay ns | supply uA | preamp noise uV |
  |---|---|---|---|---|
  | tt | 0 (sch 0) | 4.42 (2.13) | 1.023 (0.896) | 125.7 (152.3) |
  | ss_cold | 3, delay not measured (0) | - (3.29) | 0.784 (0.671) | 108.4 (129.4) |
  | sf_cold | 0 (0) | 4.35 (3.08) | 0.945 (0.834) | 118.4 (144.3) |
  | ff_hot | 0 (0) | 2.79 (1.61) | 1.334 (1.205) | 145.8 (179.2) |
  | ff_hot_low | 0 (0) | 3.41 (1.97) | 1.272 (1.158) | 146.4 (180.0) |

  At ss_cold the two decisions that follow the saturating inputs fail (+1 mV after 1.05 V,
  -1 mV after 1.52 V): xa and xb carry 22.4 fF of wiring on top of Cx = 48 fF, so the preamp
  recovers more slowly, the case the netlist's Cx was sized against (48 fF kept 72 % of the
  signal, 60 fF 31 %). The ss_cold deck re-run with the extracted netlist's MIMs at
  3.6 x 3.6 um (about Cx less the wiring): no error, 4.89 ns, 118.7 uV; at 4.2 x 4.2 um:
  1 error. Not changed here (a netlist matter). The supply rises about 0.12 uA, about what
  the latch's and the logic's extra 70 fF of wiring take at 1.7 V and 1 MHz.

## Cx resized to the drawn wiring (lead, after the first comparator cut)
The comparator's Cx MIMs are now 3.6 x 3.6 um (netlist and script), so MIM plus the drawn
wiring of xa and xb is about 50 fF (28 + 22.4), near the 48 fF it was sized for (note "Comparator: slow preamp recovery with its drawn
wiring"). The caps' centres moved 0.57 um in and down so that the edges the straps meet stay
where they were (a first try moved them out, and the plates came off their straps: LVS open,
capm.2b_a and capm.11 errors). Then `signoff run signoff/core.toml --only drc,lvs,pex`: drc and
lvs pass, core.area_um2 = 13942. cmp_tran on the comparator cut from the new core: 0 errors at
tt, ss_cold, ff_hot, sf_cold and ff_hot_low, delay 2.77 .. 4.88 ns, supply 0.79 .. 1.33 uA.

## Not done yet
- Ms0's drain is its left strip: the one piece on the axis that is not mirrored.
- clk and cmp are labelled inside the block (the Mci gate column, the out vertical), not at
  an edge.
- Area: right of the pair (x 58 .. 76, y 25 .. 42) and left of the loads (x 0 .. 24,
  y 62 .. 80, apart from the vdd riser) are empty; the op-amp's empty corners as before.
