# Layout of inmux (input multiplexer)

`layout/inmux.tcl` draws `inmux` in Magic from the kit's device generators; `make
build/inmux.gds` writes the GDS. Cell 49.8 x 21.4 um (inmux.area_um2 = 1065.7), origin at
its lower left corner. Everything is drawn inside the procedure `inmux_draw`; the script
leaves only the procedures `inmux_*` behind and the cell `inmux` loaded.

## Floorplan
- West to east: the logic of the IN, GND and REF channels (six CMOS columns each, 12 um a
  channel), then the three switches side by side (IN, GND, REF at x 39.5, 42.1, 45.7) and
  rfar's metal3 vertical (x 48.0), 1.8 um from the east edge.
- Bottom to top: vss rail (metal2), the select jogs (metal2, y 1.1), the NMOS row in one
  substrate ring, the gate channel, the PMOS row in one n-well with its n-tap ring, vin and
  vrefp (metal3), vdd rail (metal2).
- Columns per channel: A input inverter, B C D the NOR3 (NMOS in parallel, PMOS in series
  B -> C -> D from vdd, the series nodes on metal1 jumpers at the diffusion tops), E the PMOS
  gate driver (m -> p), F the NMOS gate driver (p -> n). NMOS diffusion tops aligned with the
  gate contacts on top, PMOS bottoms aligned with the gate contacts at the bottom, so each
  column's gate is one straight metal1 line across the channel.
- Levels (metal2): below the NMOS row b1 vss, b2 gate outputs and rfar, b3 switch sources;
  above the PMOS row a1 vdd, a2 gate outputs and rfar, a3 switch sources; in the channel
  c1 n_in, c2 n_gnd, c3 n_ref, c4 local (selb, m), c5 p_in, c6 p_gnd, c7 p_ref. Each gate
  output joins its two levels on a metal3 vertical between the columns.
- Switches: NMOS 2/0.35 in the NMOS row, PMOS above it at the same x (IN lvt 4/0.35, GND
  4/0.35, REF 16/0.35 as four fingers of 4 um). NMOS gates on a stub up to their n level,
  PMOS gates on a stub down to their p level, so the two never meet. Sources on the left
  strips (vin and vrefp on metal3 verticals up to their horizontals along the top; GND's NMOS
  on b1, its PMOS on a metal3 vertical down to b1), drains (rfar) on the right strips.
- rfar: the six drains on b2 and a2 east of the switches and one metal3 vertical east of the
  last switch, out to the east edge on metal3 at y 9.3. No select or gate-drive track runs
  beside or under it; its only neighbours are vss, vdd and the sources.
- Selects: metal3 from the south edge, together at x 13.4, 14.4, 15.4 (under the GND
  channel's inverter); IN's and REF's jog along y 1.1 on metal2 to their own inverters.

## Pins (um, cell origin at the lower left)
| port | layer | side | rectangle |
|---|---|---|---|
| vdd | metal2 | north (rail, full width) | 0, 20.9 .. 49.8, 21.4 |
| vss | metal2 | south (rail, full width) | 0, 0 .. 49.8, 0.5 |
| vin | metal3 | west | 0, 19.4 .. 1.0, 19.8 |
| vrefp | metal3 | west | 0, 20.95 .. 1.0, 21.35 |
| sel_in | metal3 | south | 13.25, 0 .. 13.55, 0.8 |
| sel_gnd | metal3 | south | 14.25, 0 .. 14.55, 0.8 |
| sel_ref | metal3 | south | 15.25, 0 .. 15.55, 0.8 |
| rfar | metal3 | east | 48.8, 9.1 .. 49.8, 9.5 |

Inner nets carry the schematic's names (labels in the top cell): selb_*, m_*, p_*, n_*
and the NOR3 series nodes nin_a/b, ngn_a/b, nrf_a/b; sw_ron probes n_in p_in n_gnd p_gnd
n_ref p_ref by these names.

## Traps met and fixes
1. util.tcl's `gen` finds the gate's centre with `select area nfet` / `pfet`; the lvt devices
   are drawn as nfetlvt / pfetlvt, so for them it selected nothing and returned 0.0025 um
   (seen in a probe before drawing: the lvt switches would have sat 0.16 um (NMOS) and
   0.18 um (PMOS) off their rows).
   Fix: `inmux_gen`, the same measure on the device's own layer.
2. REF's PMOS (four fingers) has four gate contacts. Joined on a metal1 bar at the contacts,
   the bar runs 0.2 um under both drain strips (rfar). Moved to the p_ref level on four stubs,
   a via between the stubs sat 0.025 um from them (met1.2, m1.2: 12 Magic and 2 KLayout
   errors). Fix: the bar runs on past the west stub and the via sits there. The coupling
   p_ref-rfar went only from 0.596 to 0.571 fF: most of it is the fingers' own drain edge
   (16 um of it), not the bar.
3. vin and vrefp on metal3 side by side along the top (0.4 um apart over 38 um) coupled
   3.6 fF. Fix: vrefp over the vdd rail, 1.15 um from vin: 1.9 fF.

## Results
- `signoff run signoff/inmux.toml -j 2 --out build/signoff_inmux` (2026-12-26): SIGNOFF PASS.
  drc no violation (KLayout deck and Magic's full rules); lvs 42 devices and 8 ports match;
  pex 171.4 fF of wiring; inmux_ron 2.064 kOhm at tt, 4.112 at ss_cold, 1.615 at ff_hot
  (limit 20; schematic 2.065, 4.112, 1.615).
- Wiring capacitance by net (fF, each capacitor counted at both ends): vss 99.2, vdd 87.7,
  n_gnd 14.4, n_ref 14.1, vrefp 13.7, rfar 12.2, n_in 11.7, p_in 11.3, p_gnd 9.8, p_ref 9.1,
  vin 8.5, m_* 6.7 .. 7.1, selb_* 5.0 .. 5.6, sel_* 2.8 .. 4.2, series nodes 0.6.
  rfar's: to vss 4.20, vrefp 3.96, vdd 2.13, vin 0.92, p_ref 0.57, p_in 0.11, p_gnd 0.11,
  n_ref 0.09, n_gnd 0.06, n_in 0.06, to the selects none. The gate-drive part (0.99 fF) is
  the switches' own gate-drain edges (REF's four fingers the most).
- sw_ron on the extracted cell (a scratch copy of signoff/rapdual.toml with an inmux
  [[cell]] layout key, parasitics "c"; `signoff sim COPY sw_ron --corner C`), against the
  schematic (`--schematic`):

  | corner | Ron kOhm | bbm ns ext / sch | run-up err mV | run-down err mV | on after select ns ext / sch |
  |---|---|---|---|---|---|
  | tt | 2.064 | 0.643 / 0.183 | 0.215 | -0.014 | 2.21 / 0.95 |
  | ss_cold | 4.112 | 1.065 / 0.292 | 0.230 | -0.014 | 3.10 / 1.24 |
  | ff_hot | 1.615 | 0.422 / 0.119 | 0.210 | -0.015 | 1.73 / 0.79 |
  | sf_cold | 3.599 | 0.946 / 0.206 | 0.219 | -0.015 | 2.69 / 1.06 |
  | ff_hot_low | 2.020 | 0.583 / 0.158 | 0.217 | -0.136 | 2.08 / 0.91 |

  Ron and the two errors are the schematic's within 0.001 kOhm and 0.001 mV. The gap grows
  three to four times and the new channel is on 1.3 .. 1.9 ns later ("on after select": the
  GND -> REF change, the later of REF's two gates past its threshold, from the end of
  sel_ref's 0.1 ns rise):
  the schematic's logic devices have no junction areas, the drawn ones do, and each gate net
  gets 5 .. 14 fF of wiring. At the 1 MHz clock that is at most 0.3 % of a clock, in the safe
  direction for break-before-make.
