# rint: sizes, the kit's arithmetic, and what ngspice drops

`netlist/rint.spice` is the drawn resistor: 21 series segments of
sky130_fd_pr__res_xhigh_po_0p35 (2 kOhm/sq), body (sub) to vss: one straight leg of 64.02 um
and 20 U-shaped segments of two 65.5 um legs and a bend (l = 132.33 as extracted); 20
straight segments of 135.6 um until it was drawn (notes/layout-rint.md says why). `netlist/rint_tc.spice`
wraps it with the two elements that ngspice loses (below); every deck that needs rint as the
kit's real resistor instances `rint_tc`.

Sizes (hand calculation from the kit's model, models_resistors.spice, res_xhigh_po):
- w = 0.35: weff = 0.35 - 0.056 = 0.294 um; narrow-width term 0.0672*(0.69 - 0.35) =
  0.0228 um, so the body is 2000/0.2712 = 7376 Ohm per um of leff (3.69 squares/um); each
  head is 188.2/(0.2712 + 1.41) = 112 Ohm.
- leff = l - 0.0592 um: 63.9608 + 20 x 132.2708 = 2709.4 um of body (20 x 135.5408 =
  2710.8 before), 9990 effective squares, with 21 x 2 heads of 112 Ohm: 20.0 MOhm at tt by
  hand, 19.88 MOhm in rint_value (tt). res corners: rs = 2000 +- 300 Ohm/sq, so +-15 %.
- Body voltage coefficient at v(sub,r1) = -1.1 V: -0.06 %; field coefficient at 55 mV a
  segment: < 1e-6. Both are ignored.
- Poly-to-substrate capacitance (1.06e-4 F/m^2 over weff*(l + 2.08)): about 4.2 fF a U,
  split by the kit model at the segment's two ends: about 90 fF in all.
- Segment count: each segment is one behavioural body (a B source) in ngspice, evaluated at
  every time step; 21 resolve the distributed RC (20 MOhm * 90 fF = 1.8 us, far from the 1 us
  clock's band) at the cost the first cut's 20 had: one conversion at 0.75 V and tt, 131 s of
  CPU with every cell extracted against 137 s on 2026-12-25 (41 segments took 194 s:
  notes/fail-ci-cpu-rint-segments.md).

Temperature: the kit's body (model resbody) has tc1 = -1.47e-3 - 5e-7*rs per K,
tc2 = 2.7e-6 per K^2, tnom = 25 C (-2.47e-3 at rs = 2000): +17.2 % at -40 C, -18.0 % at
105 C. ngspice drops it, since the body is a behavioural resistor; `Btc` in rint_tc puts it
back as a conductance across the string, (1/k(T) - 1)/Rbody, so that the whole reads
Rbody*k(T) + heads. Rbody = rs*(sum of leff)/weff' = rs*2709.377/0.2712 (sw_polycd is in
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
