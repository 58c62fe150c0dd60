* opamp: the integrator's two-stage op-amp, current-buffer compensated (notes/opamp.md)
.subckt opamp vdd vss inp inn out ib

* ---- bias: ib (0.25 uA from the bias cell) into the unit diode (0.84 V at tt) ----
XMb1  ib   ib  mb   vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
XMb2  mb   ib  vss  vss sky130_fd_pr__nfet_01v8 w=1.1 l=20

* ---- tail: 2 units, 0.5 uA ----
XM5a1 tail ib  m5a  vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
XM5a2 m5a  ib  vss  vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
XM5b1 tail ib  m5b  vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
XM5b2 m5b  ib  vss  vss sky130_fd_pr__nfet_01v8 w=1.1 l=20

* ---- input pair: 0.25 uA a side, two units of 2.4/12 a side (common centroid) ----
* W/L = 0.4: gm/Id 19 (tt), 22 (sf_cold); Vgs1 0.69 V puts the tail at 0.44 V (tt),
* 0.43 V (sf_cold). Offset share 34 % (0.67 mV).
* M1 (inn) on the mirror's diode side, M2 (inp) on the output side: out follows inp.
XM1a  d1   inn tail vss sky130_fd_pr__nfet_01v8 w=2.4 l=12
XM1b  d1   inn tail vss sky130_fd_pr__nfet_01v8 w=2.4 l=12
XM2a  o1   inp tail vss sky130_fd_pr__nfet_01v8 w=2.4 l=12
XM2b  o1   inp tail vss sky130_fd_pr__nfet_01v8 w=2.4 l=12

* ---- PMOS mirror: 0.25 uA a side, two units of 16/2.5 a side (interdigitated) ----
* gm/Id 17.5 (tt), Vsg 0.94 V (tt), 1.11 V (sf_cold); WL = 80 um^2 a side.
* Offset share 54 % (0.84 mV).
XM3a  d1   d1  vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=2.5
XM3b  d1   d1  vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=2.5
XM4a  o1   d1  vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=2.5
XM4b  o1   d1  vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=2.5

* ---- current buffers: common-gate M9, gate on the unit diode, 0.25 uA each ----
* W/L = 16/1: deep weak inversion (gm/Id 25.5, gm9 6.5 uS at tt), the lowest Vgs9, so s9
* (0.31 V tt, 0.25 V sf_cold) stays above the sink stack's saturation. Offset share 0 %.
XM9   o1   ib  s9   vss sky130_fd_pr__nfet_01v8 w=16 l=1
XM9b  d1   ib  s9b  vss sky130_fd_pr__nfet_01v8 w=16 l=1
* sinks: one unit stack each. Offset share 7 % (0.30 mV).
XM10a1 s9  ib  m10a vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
XM10a2 m10a ib vss  vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
XM10b1 s9b ib  m10b vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
XM10b2 m10b ib vss  vss sky130_fd_pr__nfet_01v8 w=1.1 l=20

* ---- PMOS sources of the buffers' current: 0.25 uA into o1 and d1 ----
* two 4/20 in series (WL = 160 um^2); vdd - o1 = 0.94 V (tt), 1.11 V (sf_cold) across them.
* Offset share 5 % (0.25 mV).
XMp1  o1   pb  mp   vdd sky130_fd_pr__pfet_01v8 w=4 l=20
XMp2  mp   pb  vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=20
XMpb1 d1   pb  mpb  vdd sky130_fd_pr__pfet_01v8 w=4 l=20
XMpb2 mpb  pb  vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=20
* their diode, fed by one NMOS unit stack (0.25 uA). W = 4 rather than 2 keeps pb at
* 0.29 V at sf_cold (0.21 V with W = 2), above the NMOS stack's saturation.
XMn1  pb   ib  mn   vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
XMn2  mn   ib  vss  vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
XMq1  pb   pb  mq   vdd sky130_fd_pr__pfet_01v8 w=4 l=20
XMq2  mq   pb  vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=20

* ---- Cc = 1.13 pF: cap_mim_m3_1, 23.6 x 23.6 um (2 fF/um^2 * 23.75^2); top plate to s9, bottom plate on out ----
* (23 x 23 um: pm 2.7 deg lower at sf_cold, ugf 4 % higher)
XCc   s9   out sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6

* ---- second stage: M6 = four mirror units at 0.5 uA, the mirror's current density ----
* swing to 1.60 V at ff_hot_low (gain >= 66 dB), 1.61 V at sf_cold.
XM6a  out  o1  vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=2.5
XM6b  out  o1  vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=2.5
XM6c  out  o1  vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=2.5
XM6d  out  o1  vdd  vdd sky130_fd_pr__pfet_01v8 w=16 l=2.5
XM7a1 out  ib  m7a  vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
XM7a2 m7a  ib  vss  vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
XM7b1 out  ib  m7b  vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
XM7b2 m7b  ib  vss  vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
.ends opamp
