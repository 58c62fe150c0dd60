* cmpfilt: the comparator's first-order input filter, a = out, b = outf (notes/cmpfilt.md)
.subckt cmpfilt a b vss

* ---- R: 28 segments of res_high_po_0p35, l = 26 (26.9 kOhm each, 0.752 MOhm at tt),     ----
* ---- drawn as one serpentine of 28 bars at 0.83 um pitch in a substrate ring, body to vss. ----
* ---- res_high_po, not res_xhigh_po: ngspice keeps its temperature coefficient, and the   ----
* ---- kit's model makes its thermal noise (4kTR; bench cmp_noise, flt_noise_ratio). 26 um  ----
* ---- bars keep the ring (24 x 31.5 um) under the MIM below.                               ----
XR1  a   r1  vss sky130_fd_pr__res_high_po_0p35 l=26
XR2  r1  r2  vss sky130_fd_pr__res_high_po_0p35 l=26
XR3  r2  r3  vss sky130_fd_pr__res_high_po_0p35 l=26
XR4  r3  r4  vss sky130_fd_pr__res_high_po_0p35 l=26
XR5  r4  r5  vss sky130_fd_pr__res_high_po_0p35 l=26
XR6  r5  r6  vss sky130_fd_pr__res_high_po_0p35 l=26
XR7  r6  r7  vss sky130_fd_pr__res_high_po_0p35 l=26
XR8  r7  r8  vss sky130_fd_pr__res_high_po_0p35 l=26
XR9  r8  r9  vss sky130_fd_pr__res_high_po_0p35 l=26
XR10 r9  r10 vss sky130_fd_pr__res_high_po_0p35 l=26
XR11 r10 r11 vss sky130_fd_pr__res_high_po_0p35 l=26
XR12 r11 r12 vss sky130_fd_pr__res_high_po_0p35 l=26
XR13 r12 r13 vss sky130_fd_pr__res_high_po_0p35 l=26
XR14 r13 r14 vss sky130_fd_pr__res_high_po_0p35 l=26
XR15 r14 r15 vss sky130_fd_pr__res_high_po_0p35 l=26
XR16 r15 r16 vss sky130_fd_pr__res_high_po_0p35 l=26
XR17 r16 r17 vss sky130_fd_pr__res_high_po_0p35 l=26
XR18 r17 r18 vss sky130_fd_pr__res_high_po_0p35 l=26
XR19 r18 r19 vss sky130_fd_pr__res_high_po_0p35 l=26
XR20 r19 r20 vss sky130_fd_pr__res_high_po_0p35 l=26
XR21 r20 r21 vss sky130_fd_pr__res_high_po_0p35 l=26
XR22 r21 r22 vss sky130_fd_pr__res_high_po_0p35 l=26
XR23 r22 r23 vss sky130_fd_pr__res_high_po_0p35 l=26
XR24 r23 r24 vss sky130_fd_pr__res_high_po_0p35 l=26
XR25 r24 r25 vss sky130_fd_pr__res_high_po_0p35 l=26
XR26 r25 r26 vss sky130_fd_pr__res_high_po_0p35 l=26
XR27 r26 r27 vss sky130_fd_pr__res_high_po_0p35 l=26
XR28 r27 b   vss sky130_fd_pr__res_high_po_0p35 l=26

* ---- C: cap_mim_m3_1 30 x 30 um (1.82 pF at tt: 2 fF/um^2 * 30.15^2; 2.04 high, 1.61 low), ----
* ---- the kit generator's largest unit, drawn over the resistor. Top plate (metal4) on b,   ----
* ---- bottom plate (metal3) on vss: the grounded plate lies between b and everything below  ----
* ---- (the resistor, the substrate with the latch's ground bounce), so b, a 1 MOhm node,     ----
* ---- meets other wiring only on its own metal4 and its short strap to the comparator.      ----
XC1  b   vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends cmpfilt
