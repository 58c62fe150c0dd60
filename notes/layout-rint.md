# Layout of rint

`layout/rint.tcl` draws `rint` with one call of the kit's generator:
`sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l 66.18 nx 43 guard 1 viagb 100` (43 bars at 0.83 um
pitch in the generator's own substrate ring, mcon and metal1 on the ring's bottom side only,
as in the bias's string). Bars 1..41 are the 41 segments of `netlist/rint.spice`, in series by
metal1 straps over the bar ends, at the top for odd k and at the bottom for even k (a
serpentine); bars 0 and 42 are dummies with both ends on the ring (local interconnect), so
every active bar has a bar on each side. a (rfar) leaves bar 1's bottom pad and b (vg) bar
41's top pad, each by via1 and metal2 across its side of the ring; vss is the ring (the
resistors' substrate terminal). The generator's `dummy` parameter draws nothing for poly
resistors here, so the dummies are plain bars of the array.

Why 41 segments of 66.18 um and not 20 of 135.6 um (the first cut, also SIGNOFF PASS): an
even count puts a and b at the same end of the serpentine, 16 um apart, so that in the macro
either the multiplexer sat beside vg's column or vg ran the resistor's length. With an odd
count a and b are at opposite ends, and the cell is 36.8 x 74.5 um instead of 17.7 x 141.3:
laid on its side between the multiplexer (west) and vg's column (east) in the gap between the
core and cint. The body's total length is the same (41 x 66.1208 um against 20 x 135.5408;
leff = l - 0.0592), so R moves only by the added heads (41 x 2 x 112 Ohm, +0.02 %); rint_tc's
Rbody follows (41 bodies). ngspice runs one behavioural body per segment: 41 in place of 20.

Results (`signoff run signoff/rint.toml -j 3 --out build/so_rint`, 2026-12-26): SIGNOFF PASS;
DRC clean in the kit's KLayout deck and Magic's full rules; LVS matches (the two dummies are
extracted as resistors shorted on vss, which the match drops); rint.area_um2 = 2737.9.
rint_resistance 19.900 / 27.179 / 14.137 MOhm at tt / ss_cold / ff_hot; rint_value's
coefficients +17.78 / -17.63 % at tt and noise ratio 1.001, as on the schematic: rint_tc's
restoring elements act on the extracted cell as on the schematic.
