* rstsw: the integrator's reset switch, a T-switch across cint (notes/rstsw.md)
.subckt rstsw vdd vss vg out vcm rst
* rst high = closed (out = vg). Drawn single-finger diffusions: ad = as = 0.29*W,
* pd = ps = 2*(W + 0.29); the layout shares TG1's and TG2's mid diffusion.

* ---- gate drivers (min size: they only drive ~5 fF of switch gates) ----
XI1n rstb rst  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1p rstb rst  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2n rsti rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2p rsti rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Switches lvt at L = 0.35; each PMOS 2/0.35, as the PMOS carry Ron at ss_cold, where the NMOS
* (body effect at vcm) is nearly off.
* ---- TG1: vg - mid (the vg side: small, for leakage and charge injection) ----
XS1n vg rsti mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1p vg rstb mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- TG2: mid - out ----
XS2n mid rsti out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2p mid rstb out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- TG3: mid - vcm, closed while the switch is open ----
XS3n mid rstb vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3p mid rsti vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rstsw
