* opamp: the integrator's two-stage op-amp (Rapdual architecture, "Blocks").
* NMOS input pair, PMOS mirror, PMOS second stage, NMOS sink; current-buffer compensation
* after "Design Procedure for Two-Stage CMOS Operational Amplifiers Employing Current Buffer"
* (Mahattanakul), Table II with the compensation condition of its Section III:
*   Cc = 1 pF from out to the source s9 of the common-gate NMOS M9, whose drain is the
*   first-stage output o1.  wu = gm1/Cc ~ 2*pi*1.1 MHz (gm1 = 0.25 uA * 27/V ~ 7 uS).
*   gm9 = tan(PM)*wu*CL*(1 + Cgs9/Cc) = 2.14 * 7 Mrad/s * 0.45 pF * 1.05 ~ 7 uS, CL = cint's
*   bottom plate 0.21 pF + the comparator's input ~ 0.2 pF + wiring: I9 = 0.25 uA in weak
*   inversion (gm/Id ~ 25).
*   Table II's step 3 sets wT6 = gm6/C1 = tan(PM)*wu*CL/Cc ~ 7 Mrad/s through a long L6;
*   here M6 must stay short (headroom, below), so C1 is an explicit 0.6 pF at o1 (C1 below):
*   gm6/C1 = 9 uS/0.9 pF ~ 10 Mrad/s. Without it the non-dominant pair is complex (the
*   follower peaks by 16 dB: notes/fail-opamp-peaking.md).
* The same buffer (M9b, M10b, no Cc) sits on the mirror's diode branch, so both mirror
* devices carry I1 + I9 = 0.5 uA and the mirror stays balanced (no systematic offset).
* Headroom (the design's tightest spot, ss_cold at 1.7 V): the PMOS |Vt| is ~1.05 V at
* L >= 2, so o1 = vdd - Vsg6 sits near 0.6 V while the pair's tail is vcm - Vgs1 ~ 0.45 V;
* the mirror and M6 are kept short and wide (W/L = 16/2.5) for the lowest Vsg with
* WL = 40 um^2.
* Current: ib 0.25 + tail 0.5 + buffers 2 x 0.25 + second stage 0.5 = 1.75 uA (budget 4 uA).
* Unit NMOS sink: W/L = 1.1/20 (the kit's longest bin; gm/Id ~ 9 at 0.25 uA); sinks are
* separate unit instances so each draws its own mismatch.
* nfet_01v8 / pfet_01v8 only.
.subckt opamp vdd vss inp inn out ib

* ---- bias: ib (0.25 uA from the bias cell) into the unit diode ----
XMb   ib  ib  vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=20

* ---- tail: 2 units, 0.5 uA ----
XM5a  tail ib vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
XM5b  tail ib vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=20

* ---- input pair: 0.25 uA a side, weak inversion (IC ~ 0.05), WL = 40 um^2 for offset ----
* M1 (inn) on the mirror's diode side, M2 (inp) on the output side: out follows inp.
* Offset share (hand estimate from the operating point's gm, one Pelgrom coefficient fitted
* to opamp_offset's sigma of 2.13 mV): pair 33 %, mirror 59 %, buffer sinks 7 % of the variance.
XM1   d1  inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=2
XM2   o1  inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=2

* ---- PMOS mirror: 0.5 uA each (I1 + I9), W/L = 16/2.5 (WL = 40 um^2), gm/Id ~ 17: ----
* ---- gm3 = 8.8 uS against gm1 = 6.6 uS, the largest offset share (59 %)          ----
XM3   d1  d1  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2.5
XM4   o1  d1  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2.5

* ---- current buffers: common-gate M9, gate on the unit diode (~0.75 V), 0.25 uA each ----
* W/L = 16/1: deep weak inversion, the lowest Vgs9, so s9 stays above M10's saturation.
XM9   o1  ib  s9  vss sky130_fd_pr__nfet_01v8 w=16 l=1
* M10a/M10b: one unit each (gm 2.3 uS at gm/Id 9): 7 % of the offset variance
XM10a s9  ib  vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
XM9b  d1  ib  s9b vss sky130_fd_pr__nfet_01v8 w=16 l=1
XM10b s9b ib  vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=20

* ---- Cc = 1 pF: cap_mim_m3_1, 22.2 x 22.2 um (2 fF/um^2 * 22.35^2 = 1.0 pF) ----
* top plate to s9, bottom plate (metal3) on the low-impedance out
XCc   s9  out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ---- C1 = 0.6 pF at o1 (to vdd, like Cgs6): cap_mim_m3_1 17.2 x 17.2 um, bottom plate on vdd ----
XC1   o1  vdd sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

* ---- second stage: M6 = the mirror device at the mirror's current (Vsg6 = Vsg3) ----
XM6   out o1  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2.5
XM7a  out ib  vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
XM7b  out ib  vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=20
.ends opamp
