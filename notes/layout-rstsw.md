# Layout of rstsw: the integrator's reset switch

`layout/rstsw.tcl` draws cell `rstsw` (6.0 x 8.0 um, rstsw.area_um2 = 48) in Magic from the
kit's device generators; `make build/rstsw.gds` writes it through `layout/write.tcl`. It
sources `layout/util.tcl`; its own procedures are `rstsw_gen`, `rstsw_pc`, `rstsw_tap` and
`rstsw_draw` (the geometry lives in that procedure's variables, so the macro's script gets no
globals from it), and it leaves `rstsw` loaded.

## Floorplan
Two rows like a standard cell, bottom to top (y in um):
- vss rail, metal1 over the whole width (0 .. 0.48), a p-tap bar under it;
- bottom band: the NMOS switches' gate contacts (at the bottom of their gates) and two metal2
  tracks, rsti (1.425) and rstb (0.82);
- NMOS row: TG1n and TG2n abutted (vg | gate | mid | gate | out, one mid diffusion), TG3n
  (mid | gate | vcm), then the inverters' NMOS I2n, I1n; W = 1 diffusions 1.8 .. 2.8;
- channel (2.8 .. 4.2): metal1 straps from each NMOS strip straight up to the PMOS strip of
  the same net (vg, mid, out, mid, vcm, rsti, rstb); the inverters' gates as one poly line
  from NMOS to PMOS with a branch east to a poly contact (rst, rstb); mid's link from
  TG1/TG2 to TG3 on metal2 (3.45); vcm east on metal2 (4.0);
- PMOS row in one n-well (3.85 .. 8.0), the same columns, W = 2 diffusions 4.2 .. 6.2;
- top band: the PMOS switches' gate contacts (on top of their gates), metal2 tracks rstb
  (6.52) and rsti (7.05);
- vdd rail, metal1 over the whole width (7.45 .. 7.93), an n-tap bar under it.
Columns (gate x): TG1 0.8, TG2 1.44, TG3 2.75, I2 4.0, I1 5.1. rsti and rstb leave the
inverters' output straps on metal3 verticals (x 3.78, 4.88) that drop onto the tracks of
both bands.

The virtual ground: vg is TG1's left strip in both rows, the outermost strips of the cell,
joined by one 1.4 um metal1 strap across the channel, with a via on the PMOS strip and a
2.1 um metal2 pin up to the north edge, moved 0.2 um west of the strip (away from TG1p's
gate contact). Its diffusions are TG1's own (nothing shares them), one finger each, as small
as a contacted diffusion is drawn: extracted as = 0.29 um^2, ps = 2.58 um (TG1n) and 0.58,
4.58 (TG1p), the schematic's values. No gate track runs on vg's side of TG1: the rsti and
rstb tracks start at TG2's gate and run east; rst stays at the far east end.

## Generator calls
- `sky130_fd_pr__nfet_01v8_lvt w 1 l 0.35 nf 1 guard 0 topc 0 botc 1` (gate contact at the
  bottom), `sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 1 guard 0 topc 1 botc 0`;
  `sky130_fd_pr__nfet_01v8 w 0.42 l 0.15` and `pfet_01v8 w 0.84 l 0.15`, both `topc 0 botc 0`
  (the inverters' gates are drawn as one poly line with a branch to a hand-drawn contact:
  with L = 0.15 a generator contact lies 0.05 um from the strip beside it, and a strip
  passing it fails met1.2).
- Strips at gate x -+ 0.32 (L = 0.35) and -+ 0.22 (L = 0.15); abutted TG1/TG2 at 0.64 pitch.

## Traps met and fixes
1. util.tcl's `gen` finds the gate's centre by `select area nfet` / `pfet`; an lvt cell paints
   `nfetlvt` / `pfetlvt`, so it finds nothing and the offset (0.155 um here, 0.18 um for the
   PMOS) is lost. Fix: `rstsw_gen`, the same procedure looking for the lvt gate type.
2. nwell.2a and hvi.5 (KLayout and Magic) along y = 3.895: the drawn n-well began at 3.9, the
   generators' own wells at 3.89, a 0.01 um step. Fix: the n-well from 3.85, over all of them.
3. met1.2: the via on the TG1n/TG2n gate bar (a 0.36 um pad) came 0.095 um below the mid and
   out strips. Fix: the NMOS row 0.1 um up and the via 0.1 um below the contacts' line.
4. met1.2: I2's input contact and the via pad on I1's output strap (both rstb) left a notch.
   Fix: one block of metal1 from the contact to the pad.
5. met2.2: the rsti via2 in the top band 0.1 um from the rstb track. Fix: the rsti track
   0.05 um up, the vdd rail and the cell's top 0.1 um up.
6. met1.2: rst's via pad 0.125 um from the corner of I1's source strip. Fix: I1's contact
   0.1 um further east (0.65 um from its gate).
7. The planted fault rstsw_floating_mid (TG3 out of `netlist/rstsw.spice`) was not caught once
   rstsw was simulated from its extraction: the drawn cell kept TG3 (a scratch copy of
   `signoff/rapdual.toml` with rstsw's layout key, `--only faults`: "no item of
   spec:rstsw_leakage went from pass to fail"). Fix: the patch also takes TG3's two devices
   out of `layout/rstsw.tcl`, and the fault's entry rebuilds the GDS
   (`build = "make build/rstsw.gds"`). On tt, ss_cold and ff_hot alone the fault still
   passed (10.9 pA at ff_hot, 1.9 V): the floating mid shows at the low supply, hot
   (2154 pA at ff_hot_low). `signoff/rstsw.toml` therefore has the converter's five corners.

## Results
`signoff run signoff/rstsw.toml -j 2 --out build/signoff_rstsw` (2026-12-26 00:37 UTC, after the last change to the script):
SIGNOFF PASS: drc (KLayout deck and Magic's full rules) no violation, lvs 10 devices and 6
ports match, pex 14.73 fF of wiring, spec met at the five corners, fault caught
(rstsw_leakage 2154 pA at ff_hot_low with TG3 left out).

| corner | rstsw_leak_pa (<= 25) | rstsw_leak_os_pa | rstsw_ron_kohm (<= 20) |
|---|---|---|---|
| tt | 0.451 | 0.465 | 8.51 |
| ss_cold | 0.550 | 0.564 | 10.37 |
| ff_hot | 2.542 | 2.556 | 6.36 |
| sf_cold | 0.550 | 0.564 | 11.24 |
| ff_hot_low | 2.742 | 2.794 | 8.04 |

The schematic gives the same figures to four digits (`signoff sim ... --schematic`; Ron
6.367 against 6.363 kOhm at ff_hot): vg's junctions are drawn as the schematic states them.
At tt and cold the leakage figure is ngspice's gmin (1 pS across each junction), not the
junctions: the two diodes on vg see vcm to vss and vdd - vcm to the n-well in opposite
directions, 1 pS x (1.125 - 0.675) V = 0.45 pA at tt and x 0.55 V = 0.55 pA at 1.7 V. The tt
deck re-run with `.option gmin=1e-15` gives 0.0014 pA, ss_cold 0.00055 pA, ff_hot 2.19 pA,
ff_hot_low 2.19 pA (scratch runs, not a sign-off).

Wiring capacitance by net (fF, each capacitor counted at both ends): vss 7.56, vdd 5.95,
rstb 4.47, rsti 3.44, mid 2.53, vcm 1.66, out 1.62, vg 1.21, rst 1.02. On vg: mid 0.45,
vss 0.42 (the strap over the substrate), vdd 0.18 (the pin over the n-well), rstb 0.088,
rsti 0.043, out 0.031, rst none. rstb and rsti reach vg in TG1 itself, by the geometry
(not split by a run): the vg strips along TG1's gates (2:1 as the PMOS's and the NMOS's
widths); moving vg's pin 0.2 um from TG1p's gate contact took rstb-vg from 0.096 to 0.088 fF.

Pins (um, cell origin at its lower left corner):
| pin | layer | side | rectangle |
|---|---|---|---|
| vdd | metal1 | west and east (rail 0 .. 6.0) | 0, 7.45 .. 0.5, 7.93 |
| vss | metal1 | west and east (rail 0 .. 6.0), south | 0, 0 .. 0.5, 0.48 |
| vg | metal2 | north | 0.08, 5.9 .. 0.38, 8.0 |
| out | metal3 | north | 1.61, 5.9 .. 1.91, 8.0 |
| vcm | metal2 | east | 5.5, 3.85 .. 6.0, 4.15 |
| rst | metal2 | south | 5.6, 0 .. 5.9, 3.1 |
