* rint: Rapdual's 20 MOhm integrating resistor as drawn, a = rfar, b = vg (notes/rint.md)
.subckt rint a b vss
* 20 segments of res_xhigh_po_0p35, body to vss; rint_tc restores what ngspice drops;
* l = 135.6: 999.8 kOhm of body + 2 x 112 Ohm of heads a segment, 20.000 MOhm in all at tt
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
.ends rint
