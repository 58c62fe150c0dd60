* inmux: input multiplexer at the far end of the 20 MOhm integrating resistor (notes/inmux.md)
.subckt inmux vdd vss vin vrefp sel_in sel_gnd sel_ref rfar

* Selects from the logic (0/vdd, one high); the cell makes its own break-before-make:
* selb = not sel, m = nor3(selb, n_y, n_z), p = not m (PMOS gate), n = not p (NMOS gate).
* Gate devices standard-vt, near minimum.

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
* switch: lvt pair, the standard PMOS gave 63 kOhm at vin = 1.0 V, ss_cold (limit 20 kOhm);
* single finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29)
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
* switch: standard devices (passes 0 V with full gate drive; an off lvt PMOS leaks at 105 C)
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
* switch: standard devices (an off lvt PMOS at vrefp has 75 mV of off bias at vdd = 1.7 V);
* PMOS 16 um: the IN lvt PMOS leaks from rfar through this Ron in the run-down (drawn as
* 4 fingers of 4 um; the extraction gives the drawn junctions)
XSrf_n  vrefp n_ref rfar vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSrf_p  vrefp p_ref rfar vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends inmux
