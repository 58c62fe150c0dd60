* rint: Rapdual's 20 MOhm integrating resistor as drawn, a = rfar, b = vg (notes/rint.md)
.subckt rint a b vss
* res_xhigh_po_0p35 (2 kOhm/sq), body to vss; rint_tc restores what ngspice drops.
* One straight leg of 64.02 um, then 20 U-shaped segments (two legs of 65.5 um and a bend,
* extracted as l = 132.33): 2709.4 um of body over 0.2712 um at 2 kOhm/sq and 42 heads of
* 112 Ohm, 19.99 MOhm by hand (19.88 in rint_value at tt); 21 devices, one
* behavioural body each in ngspice
XR01 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=64.02
XR02 n1 n2 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR03 n2 n3 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR04 n3 n4 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR05 n4 n5 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR06 n5 n6 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR07 n6 n7 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR08 n7 n8 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR09 n8 n9 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR10 n9 n10 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR11 n10 n11 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR12 n11 n12 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR13 n12 n13 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR14 n13 n14 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR15 n14 n15 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR16 n15 n16 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR17 n16 n17 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR18 n17 n18 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR19 n18 n19 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR20 n19 n20 vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
XR21 n20 b vss sky130_fd_pr__res_xhigh_po_0p35 l=132.33
.ends rint
