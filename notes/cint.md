# cint: the integrating capacitor

`netlist/cint.spice`: `.subckt cint top bot vss`, 18 instances of
`sky130_fd_pr__cap_mim_m3_1`, w = l = 28.72 um. top is vg (the virtual ground), bot the
op-amp's output. Drawn by `layout/cint.tcl` (notes/layout-cint.md).

## Plates
The bottom plate (metal3) goes to bot, the op-amp's low-impedance output; the top plate,
reached on metal4, goes to vg, so that the virtual ground sees no plate-to-substrate load.

## Value
Kit model (models_capacitors.spice): C = Ca*(w + dw)*(l + dw), w, l in um;
Ca = 2.00 fF/um^2 (1.78 low, 2.23 high), dw = 0.15 um (0.055 low, 0.245 high).
The largest unit of the kit's Magic generator is 30 x 30 um (lmax, wmax). So 18 units of
28.72 x 28.72 um in a 3 x 6 array (pitch 29.56 um at capm.2a spacing 0.84 um):

| corner | C |
|---|---|
| tt | 18 * 2.00f * 28.87^2 = 30.00 pF |
| low | 18 * 1.78f * 28.775^2 = 26.53 pF (-11.6 %) |
| high | 18 * 2.23f * 28.965^2 = 33.68 pF (+12.3 %) |

Separate instances (not mult): each unit takes its own mismatch draw, as drawn.
As drawn the pitch is 30.8 um across (the generator's bottom contact beside each unit) and
29.56 um up (notes/layout-cint.md).

## Bottom-plate wire load (the schematic's estimate before the layout)
From the Magic extraction rules for metal3 over field (12.37 aF/um^2, 40.99 aF/um of edge).
The 18 bottom plates are one metal3 sheet (capm.3: metal3 surrounds each cap by 0.14 um):
6*28.72 + 5*0.84 + 0.28 = 176.80 um by 3*28.72 + 2*0.84 + 0.28 = 88.12 um;
area 15 580 um^2 -> 192.7 fF; perimeter 529.8 um -> 21.7 fF; total 214 fF.
It stood in the schematic as `Cbot bot vss 214f` until the cell was drawn; the extraction
now gives the real load (notes/layout-cint.md, Results), and an ideal capacitor would fail
LVS, so it is gone.
