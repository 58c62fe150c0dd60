# Layout of rint

`layout/rint.tcl` draws `rint` from the kit's generator for res_xhigh_po_0p35 (w 0.35): 43
legs at 0.83 um pitch in one substrate guard ring (`ring` from layout/util.tcl, metal1 on its
left and right sides, its lines 0.105 um outside the legs' implant across and 0.365 um along,
as the generator draws its own):
- leg 1, a straight segment of l = 64.02 um (a at its bottom end);
- legs 2..41, 20 U-shaped segments: the generator's snake of two legs of 65.5 um and a bend
  (`nx 2 snake 1`), placed mirrored so that the bend is at the bottom and both ends at the
  top; extracted as one device of l = 132.33 each;
- local-interconnect straps at the top join leg 1 to the first U and each U to the next, so
  that b (vg) is the last U's second leg's top end, at the end opposite a;
- legs 0 and 42, straight dummies with both ends on the ring (vss), so that every active leg
  has a leg on each side;
- a leaves on metal2 across the ring's bottom side, b (an mcon and via1 on its end) across its
  top side; vss is the ring, the resistors' substrate terminal.
The straight legs are 64.02 um, not 65.5, and lifted 0.74 um with the U's, so that every pad
meets the straps' level and every leg's implant the same outline. The legs are generated as
cells and then flattened into rint (Magic's `flatten`), so that the resistor implant (URPM) is
drawn round the whole array.

21 devices (and the two dummies), not 41: each segment is one behavioural body in ngspice, and
a conversion bench cost 50 % more with 41 (notes/fail-ci-cpu-rint-segments.md). The body's
total length is the schematic's 2709.4 um of leff (63.96 + 20 x 132.27), 0.05 % under the
first cut's, and rint_tc's Rbody follows.

## Traps met and fixes
1. The first cut (20 bars of 135.6 um, a and b at the same end 16 um apart) signed off, but in
   the macro either the multiplexer sat beside vg's column or vg ran the resistor's length.
   The second (41 bars of 66.18 um, an odd count) put a and b at opposite ends of a cell that
   fits the gap beside the multiplexer, and signed off, but cost 50 % more CPU in every
   conversion (the note above).
2. The generator's `dummy` parameter draws nothing for poly resistors: the dummies are legs of
   their own.
3. U's placed side by side as cells left a 0.08 um notch in the URPM implant beside every bend
   and a 0.26 um tab below it (urpm.1a width 1.27 um, urpm.2 spacing 0.84 um, in the kit's
   KLayout deck): Magic draws URPM round each cell's resistor and closes its gaps within the
   cell only. At a U pitch of 2.1 um (outlines abutting) the slivers remained. Fix: the legs
   flattened into rint.

## Results
`signoff run signoff/rint.toml -j 3 --out build/so_rint` (2026-12-26, after the change to 21
devices): SIGNOFF PASS; DRC clean in the kit's KLayout deck and Magic's full rules; LVS
matches (the two dummies are extracted as resistors shorted on vss, which the match drops);
36.8 x 72.8 um. rint_resistance 19.884 / 27.156 / 14.126 MOhm at tt / ss_cold / ff_hot;
rint_value's coefficients +17.78 / -17.63 % at tt and noise ratio 1.000: rint_tc's restoring
elements act on the extracted cell as on the schematic. One conversion at 0.75 V with every
cell extracted: 131 s of CPU at tt.
