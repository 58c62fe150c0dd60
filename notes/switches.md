# Switches: input multiplexer and reset T-switch

The reset switch and the input multiplexer's IN channel use nfet_01v8_lvt / pfet_01v8_lvt
transmission gates at L = 0.35 um (the op-amp alone is fixed to nfet/pfet_01v8). The
multiplexer's GND and REF channels are standard devices since the crossing runs: an lvt PMOS
with its source at vrefp leaks at 1.7 V and 105 C (note "Input multiplexer: off-channel
leakage at 1.7 V and 105 C").

On-resistance at its real current, the multiplexer's from `sw_ron`, the reset switch's from
`rstsw_leak` (each cell drawn and extracted: `signoff run signoff/inmux.toml` and
`signoff/rstsw.toml`, 2026-12-26; the schematics gave the same to three digits):

| corner | inmux, worst over vin 0..1.625 V at 56 nA | rstsw at vcm, 100 nA |
|---|---|---|
| tt | 2.06 kOhm | 8.51 kOhm |
| ss_cold | 4.11 kOhm | 10.37 kOhm |
| sf_cold | 3.60 kOhm | 11.24 kOhm |

The limit is 20 kOhm for each (the plan's error budget counts 20 kOhm for the input TG).

Reset switch leakage into vg while open, `rstsw_leak`: 0.45 pA at tt, 2.54 pA at ff_hot
(limit 25 pA); with vg 7 mV off vcm (the op-amp's 3-sigma offset) 2.56 pA at ff_hot.

Input multiplexer break-before-make, `sw_ron` (each select line's rise 0.2 ns before the
other's fall): gap 0.64 ns at tt, 1.07 ns at ss_cold, 0.42 ns at ff_hot on the extracted cell
(0.18, 0.29 and 0.12 ns on the schematic: the drawn gate lines' wiring and junctions slow the
drivers, which widens the gap); positive: no overlap.
