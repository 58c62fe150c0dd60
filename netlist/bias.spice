* bias: Rapdual's current reference, a self-biased beta multiplier with its start-up (notes/bias.md)
.subckt bias vdd vss ib_op ib_cmp

* ---- NMOS pair 1 : 8, L = 2 (W/L = 4 a unit: weak inversion at 0.25 uA, IC ~ 0.1) ----
XM1   ng  ng  vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
XM2a  pg  ng  nr  vss sky130_fd_pr__nfet_01v8 w=8 l=2
XM2b  pg  ng  nr  vss sky130_fd_pr__nfet_01v8 w=8 l=2
XM2c  pg  ng  nr  vss sky130_fd_pr__nfet_01v8 w=8 l=2
XM2d  pg  ng  nr  vss sky130_fd_pr__nfet_01v8 w=8 l=2
XM2e  pg  ng  nr  vss sky130_fd_pr__nfet_01v8 w=8 l=2
XM2f  pg  ng  nr  vss sky130_fd_pr__nfet_01v8 w=8 l=2
XM2g  pg  ng  nr  vss sky130_fd_pr__nfet_01v8 w=8 l=2
XM2h  pg  ng  nr  vss sky130_fd_pr__nfet_01v8 w=8 l=2

* ---- R = 282 kOhm at tt: res_high_po (325 Ohm/sq), 4 segments of 70 um, w = 0.35, body to vss. ----
* ---- 70 um, not 66: at ss, 1.9 V, 105 C with res low (a crossing) the cell drew 1.523 uA     ----
* ---- against its 1.5 uA; now 1.435 uA there, 0.975 uA at tt (bias_op)                        ----
XR1  nr  r1  vss sky130_fd_pr__res_high_po_0p35 l=70
XR2  r1  r2  vss sky130_fd_pr__res_high_po_0p35 l=70
XR3  r2  r3  vss sky130_fd_pr__res_high_po_0p35 l=70
XR4  r3  vss vss sky130_fd_pr__res_high_po_0p35 l=70

* ---- PMOS mirror, M4 the diode: L = 8 for output resistance (line regulation), WL = 32 um^2 ----
XM3   ng     pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8
XM4   pg     pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8
XM5   ib_op  pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8
XM6   ib_cmp pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8

* start-up begin
* Ms1 injects current into the NMOS diode while x is low (x starts at 0 V with vdd);
* once the mirror runs, Ms2 (a copy of M4's current) charges Cs and x to vdd, which turns
* Ms1 off for good: no steady current (x = vdd, Ms2 in triode at zero current). Ms2 small
* (W/L = 0.5/4 against M4's 4/8: it charges Cs with ~65 nA, a quarter of the bias current).
XMs1  ng  x   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
XMs2  x   pg  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4
* Cs: NMOS gate capacitor, 2 x 2 um (~ 35 fF), holds x low during the ramp
XMs3  vss x   vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
* start-up end
.ends bias
