# Layout of rint

`layout/rint.tcl` draws `rint` with one call of the kit's generator:
`sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l 135.6 nx 22 guard 1 viagb 100` (22 bars at 0.83 um
pitch in the generator's own substrate ring, mcon and metal1 on the ring's bottom side only,
as in the bias's string). Bars 1..20 are the 20 segments of `netlist/rint.spice`, in series
by metal1 straps over the bar ends, at the top for odd k and at the bottom for even k (a
serpentine); bars 0 and 21 are dummies with both ends on the ring (local interconnect), so
every active bar has a bar on each side. a (rfar, bar 1) and b (vg, bar 20) leave the bottom
pads by via1 and metal2 across the ring; vss is the ring (the resistors' substrate terminal).
The generator's `dummy` parameter draws nothing for poly resistors here, so the dummies are
plain bars of the array.

Results (`signoff run signoff/rint.toml -j 3 --out build/so_rint`, 2026-12-26): SIGNOFF PASS;
DRC clean in the kit's KLayout deck and Magic's full rules; LVS matches (the two dummies are
extracted as resistors shorted on vss, which the match drops); 17.7 x 141.3 um, rint.area_um2
= 2757.5. rint_resistance 19.895 / 27.170 / 14.133 MOhm at tt / ss_cold / ff_hot, equal to the
schematic's to the last printed digit, as are rint_value's coefficients (+17.78 / -17.63 % at
tt) and noise ratio (1.0005): rint_tc's restoring elements act on the extracted cell as on the
schematic. Wiring: a and b 0.81 fF each to vss and 0.32 fF to the neighbouring strap; each
strap 0.3 fF to its neighbours. The poly's own capacitance to the substrate is the kit
model's (88 fF along the string).
