* rint: the 20 MOhm integrating resistor of the Rapdual integrator (a = far end, rfar; b = vg).
* sky130_fd_pr__res_xhigh_po_0p35 (2 kOhm/sq), 20 series segments, body (sub) to vss.
*
* Sizes (hand calculation from the kit's model, models_resistors.spice, res_xhigh_po):
*   w = 0.35: weff = 0.35 - 0.056 = 0.294 um; narrow-width term 0.0672*(0.69 - 0.35) = 0.0228 um,
*   so the body is 2000/0.2712 = 7376 Ohm per um of leff (3.69 squares/um); each head is
*   188.2/(0.2712 + 1.41) = 112 Ohm.
*   20 segments of l = 135.6 um (leff = 135.55 um): 20*(999.8k + 2*0.112k) = 20.000 MOhm at tt,
*   2712 um of poly in all, 10 000 effective squares. res corners: rs = 2000 +- 300 Ohm/sq,
*   so +-15% (17.0 / 23.0 MOhm).
*   Body voltage coefficient at v(sub,r1) = -1.1 V: -0.06%; field coefficient at 55 mV a
*   segment: < 1e-6. Both are ignored.
*   Temperature: the kit's body (model resbody) has tc1 = -1.47e-3 - 5e-7*rs per K,
*   tc2 = 2.7e-6 per K^2, tnom = 25 C (-2.47e-3 at rs = 2000): +17.2 % at -40 C, -18.0 % at
*   105 C. ngspice drops it (the body is behavioural); Btc below puts it back.
*   Poly-to-substrate capacitance (1.06e-4 F/m^2 over weff*(l+2.08)): about 4.4 fF a segment,
*   split by the kit model at the segment's two ends: 88 fF in all.
* Segment count: 20 keeps the behavioural body (one B source each in ngspice) cheap enough for the
* 550 us conversion bench while resolving the distributed RC (20 MOhm * 88 fF = 1.8 us, far from
* the 1 us clock's band).
*
* Noise: in ngspice the kit's body resistor (r = expression of v()) becomes a behavioural
* element that is noiseless; see the noise source at the end and benches/rc_value.sp.
.subckt rint a b vss
XR01 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR02 n1 n2 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR03 n2 n3 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR04 n3 n4 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR05 n4 n5 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR06 n5 n6 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR07 n6 n7 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR08 n7 n8 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR09 n8 n9 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR10 n9 n10 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR11 n10 n11 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR12 n11 n12 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR13 n12 n13 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR14 n13 n14 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR15 n14 n15 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR16 n15 n16 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR17 n16 n17 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR18 n17 n18 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR19 n18 n19 vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
XR20 n19 b vss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
* ---- the body's lost temperature coefficient, restored ----
* Btc is a conductance across the string, (1/k(T) - 1)/Rbody, so the whole reads Rbody*k(T)
* + heads, k(T) = 1 + tc1*(T - 25) + tc2*(T - 25)^2 with the kit's resbody tc1, tc2.
* Rbody = 20 bodies of rs*leff/weff' = rs*135.54/0.2712 (rint's sizes above; sw_polycd is in
* metres in the kit's um formula, so it drops out); the mismatch term (0.05 % of R) is left
* out of the correction (its effect is that times 0.18). The heads keep their own tc in ngspice.
* In parallel, not in series: a series correction is -2.5 MOhm at 105 C, and the node before
* it saw the rest of the string in parallel with that negative resistance and ran away to
* -20 kV in the convert bench (note "rint: the restored temperature coefficient ran away").
* Cold, 1/k - 1 = -0.15 is a negative conductance smaller than the string's own.
* Noiseless (a B source): the noise is Rnz's, below.
.param rb_tc = {20*sw_sky130_fd_pr__res_xhigh_po_rs*135.5408/0.2712}
.param tc1_tc = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
Btc a b I = {V(a,b)*(1/(1 + tc1_tc*(temper - 25) + 2.7e-6*(temper - 25)*(temper - 25)) - 1)/rb_tc}
* The body's thermal noise, which the kit's behavioural body lacks in ngspice: Rnz's noise
* current (no DC: nz is held at vss by Vnz) is copied across a-b by Fnz, 4kT/R. Rnz follows
* the kit's res_xhigh_po sheet resistance at this corner (2000 Ohm/sq nominal) and, through
* rtcm, the body's temperature coefficient, as rint does with Btc.
* Noise only: it carries no current in op, ac or tran (the rc_value bench checks it).
.model rtcm r tc1 = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
Rnz nz  vss rtcm r = {20e6*sw_sky130_fd_pr__res_xhigh_po_rs/2000}
Vnz nz  vss 0
Fnz a   b   Vnz 1
.ends rint
