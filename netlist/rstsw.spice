* rstsw: the integrator's reset switch across cint.
* T-switch: vg --TG1-- mid --TG2-- out; while open (rst low) TG3 ties mid to vcm, so TG1
* sees only vg - vcm (the op-amp's offset, a few mV) across it and leaks almost nothing into
* vg; TG2's leakage from out (1.05..1.50 V) flows into vcm through TG3 instead.
* rst from the logic (0/vdd): high = closed (out = vg, cint discharged).
*
* Gate drive: two own inverters, rst -> rstb -> rsti. TG1 and TG2: NMOS on rsti, PMOS on rstb.
* TG3: NMOS on rstb, PMOS on rsti. No break-before-make is needed: TG3 and TG1/TG2 overlapping
* ties vg and out to vcm, where the op-amp holds them anyway during reset.
*
* Ron (closed, vg-out, at vcm = 1.125 V): at ss, 1.7 V, -40 C the NMOS (body effect at
* vsb = 1.125 V) is nearly off, so the PMOS carries it: two series lvt PMOS at W/L = 2/0.35.
* Leakage into vg (open): only TG1's vg-side diffusions; both devices are then far off
* (NMOS vgs = -vcm, PMOS vsg = vcm - vdd), with ~0 V drain-source, so what is left is the
* junctions: vg-side drain diodes to p-sub (1.125 V) and to n-well (vdd - vcm). Kept small.
* Charge injection into vg when opening: TG1 small (W*L of both devices ~0.8 um^2 in all).
* Diffusions: single finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt rstsw vdd vss vg out vcm rst

* ---- gate drivers (min size: they only drive ~5 fF of switch gates) ----
XI1n rstb rst  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1p rstb rst  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2n rsti rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2p rsti rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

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
