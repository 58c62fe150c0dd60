* inmux: input multiplexer at the far end of the 20 MOhm integrating resistor.
* Three transmission gates onto rfar: from vin (sel_in), from vss (sel_gnd), from vrefp
* (sel_ref). The select lines come from the logic (0/vdd, exactly one high, all changing on
* the same rising clock edge); the cell makes its own break-before-make.
*
* Break-before-make: for each channel x with the other two channels y, z
*   selb_x = not sel_x                      (the channel's own input inverter)
*   m_x    = nor3(selb_x, n_y, n_z)          (enabled only while y and z have their NMOS gates low)
*   p_x    = not m_x   (PMOS gate)           turns on first, turns off first
*   n_x    = not p_x   (NMOS gate)           turns on last,  turns off last
* A channel's n_x falls only after its p_x has risen, so n_x low means both of its devices
* are off; the next channel's NOR3 opens only then. Gap = NOR3 + one inverter delay.
*
* Switch sizing (L = 0.35 um): the current is at most 1.625 V / 20 MOhm ~ 56 nA (1.125 V / 20 MOhm
* in normal use), so Ron is the small-signal channel resistance; the target is Ron <= 20 kOhm at
* ss, 1.7 V, -40 C over the channel's range. Threshold flavour by channel:
*   IN (vin 0..1 V): nfet_01v8_lvt 2/0.35 and pfet_01v8_lvt 4/0.35. The worst point is near
*     0.9..1.0 V, where the NMOS carries its body effect and the PMOS is weak; with a standard
*     PMOS, Ron reached 19.9 kOhm at 0.95 V and 63 kOhm at 1.0 V at ss_cold, so lvt stays.
*   GND (0 V) and REF (vrefp = 1.625 V): standard devices. Off, an lvt PMOS whose source sits at
*     vrefp has only 75 mV of off bias at vdd = 1.7 V and leaked 256 nA at 105 C into rfar
*     during the run-up (2.96 mV through 10 kOhm + Ron: +0.8 LSB at ff_hot_low); standard
*     devices leak under 0.01 nA there (note "Input multiplexer: off-channel leakage at 1.7 V
*     and 105 C"). REF's PMOS is 16/0.35: the IN channel's lvt PMOS still leaks ~0.24 uA
*     (0.54 uA at fs) from rfar into vin during the run-down, through REF's Ron (0.14 mV of
*     error at ff_hot_low, sw_ron).
* Leakage at rfar from the low-impedance side is otherwise harmless (it flows in the source,
* not in the virtual ground), so W is not minimised.
* Diffusions: single finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (contacted S/D of 0.29 um).
* Gates: nfet/pfet_01v8 standard-vt, near-minimum.
.subckt inmux vdd vss vin vrefp sel_in sel_gnd sel_ref rfar

* ---- channel IN: vin -> rfar ----
XIin_n  selb_in sel_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15   ; input inverter, min size
XIin_p  selb_in sel_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* nor3(selb_in, n_gnd, n_ref): 3 series PMOS at 3x width for a balanced rise
XNin_n1 m_in selb_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNin_n2 m_in n_gnd   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNin_n3 m_in n_ref   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNin_p1 nin_a selb_in vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5
XNin_p2 nin_b n_gnd   nin_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5
XNin_p3 m_in  n_ref   nin_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5
XPin_n  p_in m_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ; PMOS gate driver
XPin_p  p_in m_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XGin_n  n_in p_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       ; NMOS gate driver
XGin_p  n_in p_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSin_n  vin n_in rfar vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSin_p  vin p_in rfar vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- channel GND: vss -> rfar ----
XIgn_n  selb_gnd sel_gnd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIgn_p  selb_gnd sel_gnd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNgn_n1 m_gnd selb_gnd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNgn_n2 m_gnd n_in     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNgn_n3 m_gnd n_ref    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNgn_p1 ngn_a selb_gnd vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5
XNgn_p2 ngn_b n_in     ngn_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5
XNgn_p3 m_gnd n_ref    ngn_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5
XPgn_n  p_gnd m_gnd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPgn_p  p_gnd m_gnd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XGgn_n  n_gnd p_gnd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGgn_p  n_gnd p_gnd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSgn_n  vss n_gnd rfar vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSgn_p  vss p_gnd rfar vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- channel REF: vrefp -> rfar ----
XIrf_n  selb_ref sel_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIrf_p  selb_ref sel_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNrf_n1 m_ref selb_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNrf_n2 m_ref n_in     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNrf_n3 m_ref n_gnd    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XNrf_p1 nrf_a selb_ref vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5
XNrf_p2 nrf_b n_in     nrf_a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5
XNrf_p3 m_ref n_gnd    nrf_b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5
XPrf_n  p_ref m_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPrf_p  p_ref m_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XGrf_n  n_ref p_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGrf_p  n_ref p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSrf_n  vrefp n_ref rfar vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSrf_p  vrefp p_ref rfar vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends inmux
