# rint: sizes, the kit's arithmetic, and what ngspice drops

`netlist/rint.spice` is the drawn resistor: 41 series segments of
sky130_fd_pr__res_xhigh_po_0p35 (2 kOhm/sq), body (sub) to vss (20 segments of 135.6 um until
it was drawn; notes/layout-rint.md says why 41). `netlist/rint_tc.spice`
wraps it with the two elements that ngspice loses (below); every deck that needs rint as the
kit's real resistor instances `rint_tc`.

Sizes (hand calculation from the kit's model, models_resistors.spice, res_xhigh_po):
- w = 0.35: weff = 0.35 - 0.056 = 0.294 um; narrow-width term 0.0672*(0.69 - 0.35) =
  0.0228 um, so the body is 2000/0.2712 = 7376 Ohm per um of leff (3.69 squares/um); each
  head is 188.2/(0.2712 + 1.41) = 112 Ohm.
- leff = l - 0.0592 um. 41 segments of l = 66.18 um (leff = 66.1208 um): 41*(487.6k +
  2*0.112k) = 20.00 MOhm at tt, 2711 um of body in all (20 x 135.5408 before), 10 000
  effective squares. res corners: rs = 2000 +- 300 Ohm/sq, so +-15 % (17.0 / 23.0 MOhm).
- Body voltage coefficient at v(sub,r1) = -1.1 V: -0.06 %; field coefficient at 55 mV a
  segment: < 1e-6. Both are ignored.
- Poly-to-substrate capacitance (1.06e-4 F/m^2 over weff*(l + 2.08)): about 2.2 fF a
  segment, split by the kit model at the segment's two ends: 91 fF in all.
- Segment count: each segment is one behavioural body (a B source) in ngspice; 41 resolve
  the distributed RC (20 MOhm * 91 fF = 1.8 us, far from the 1 us clock's band). A conversion
  bench costs about what it did with 20: convert at tt took 2 min 57 s (2026-12-26, rint and
  cint extracted) against 2 min 52 s before (2026-12-25, schematics); one run each, on a
  machine shared with other runs.

Temperature: the kit's body (model resbody) has tc1 = -1.47e-3 - 5e-7*rs per K,
tc2 = 2.7e-6 per K^2, tnom = 25 C (-2.47e-3 at rs = 2000): +17.2 % at -40 C, -18.0 % at
105 C. ngspice drops it, since the body is a behavioural resistor; `Btc` in rint_tc puts it
back as a conductance across the string, (1/k(T) - 1)/Rbody, so that the whole reads
Rbody*k(T) + heads. Rbody = 41 bodies of rs*leff/weff' = rs*66.1208/0.2712 (sw_polycd is in
metres in the kit's um formula, so it drops out); the mismatch term (0.05 % of R) is left out
of the correction (its effect is that times 0.18). The heads keep their own coefficient in
ngspice. A series correction ran away (notes/fail-rint-tempco.md).

Noise: the behavioural body is noiseless in ngspice. `Rnz` (held at vss by `Vnz`, no DC) makes
the thermal noise current of a 20 MOhm string at this corner's sheet resistance and, through
its model rtcm, the body's coefficient; `Fnz` copies it across a-b. It carries no current in
op, ac or tran; the rint_value bench checks the ratio to a plain resistor's 4kT/R.

Why a parent and not the cell: once rint is drawn, the sign-off simulates Magic's extraction
of the layout in place of `netlist/rint.spice`, and a layout can't hold a B source. Had the two
elements stayed inside rint, every deck would have lost them with the layout (the design
review's R25: rint_tempco rows at 0 %, a noise ratio near 0, the model's RC 18 % off at the
extremes).
