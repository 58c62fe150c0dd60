* rint: Rapdual's 20 MOhm integrating resistor as drawn, a = rfar, b = vg (notes/rint.md)
.subckt rint a b vss
* 41 segments of res_xhigh_po_0p35, body to vss; rint_tc restores what ngspice drops;
* l = 66.18 (leff 66.12): 487.5 kOhm of body + 2 x 112 Ohm of heads a segment, 20.00 MOhm at tt;
* an odd count puts a and b at opposite ends of the drawn serpentine
XR01 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR02 n1 n2 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR03 n2 n3 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR04 n3 n4 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR05 n4 n5 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR06 n5 n6 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR07 n6 n7 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR08 n7 n8 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR09 n8 n9 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR10 n9 n10 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR11 n10 n11 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR12 n11 n12 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR13 n12 n13 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR14 n13 n14 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR15 n14 n15 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR16 n15 n16 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR17 n16 n17 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR18 n17 n18 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR19 n18 n19 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR20 n19 n20 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR21 n20 n21 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR22 n21 n22 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR23 n22 n23 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR24 n23 n24 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR25 n24 n25 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR26 n25 n26 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR27 n26 n27 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR28 n27 n28 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR29 n28 n29 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR30 n29 n30 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR31 n30 n31 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR32 n31 n32 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR33 n32 n33 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR34 n33 n34 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR35 n34 n35 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR36 n35 n36 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR37 n36 n37 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR38 n37 n38 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR39 n38 n39 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR40 n39 n40 vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
XR41 n40 b vss sky130_fd_pr__res_xhigh_po_0p35 l=66.18
.ends rint
