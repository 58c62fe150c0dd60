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
* The body's thermal noise, which the kit's behavioural body lacks in ngspice: Rnz's noise
* current (no DC: nz is held at vss by Vnz) is copied across a-b by Fnz, 4kT/R. Rnz follows
* the kit's res_xhigh_po sheet resistance at this corner (2000 Ohm/sq nominal), as rint does.
* Noise only: it carries no current in op, ac or tran (benches/rc_value.sp checks it).
Rnz nz  vss {20e6*sw_sky130_fd_pr__res_xhigh_po_rs/2000}
Vnz nz  vss 0
Fnz a   b   Vnz 1
.ends rint
