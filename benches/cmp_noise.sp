* cmp_noise: the comparator's own noise and its input filter, in the core (Rapdual).
* The core as the converter holds it (extracted under sign-off): the op-amp as a follower at
* vcm with a source vx from vg to out (out = vg + vx, as the model bench's opamp_dc deck), the
* filter from out to outf, the comparator's inp on outf and inn on vcm. The clock is held high:
* the StrongARM precharged, the preamp continuous (as cmp_tran's .noise).
*
* cmp_noise_uv: the comparator's own input-referred rms noise, an ESTIMATE from .noise of its
*   preamp: the noise at the preamp's output xa - xb over 1 kHz..10 GHz (below ~1 kHz it is part
*   of the offset, which the dual slope cancels), less the part that arrives on outf, over the
*   preamp's DC gain:
*     own^2 = integral( S_xab(f) - |H(f)|^2 * S_outf(f) ) df / G0^2
*   with H = (xa - xb)/outf from an ac run driven by vx (the only way noise from the op-amp or
*   the filter reaches the preamp is through outf, so it reaches xa - xb as H times its outf
*   share), and G0 = |H| at 1 kHz. It leaves out the StrongARM's regeneration noise, which
*   .noise cannot see with the latch held in precharge: the comparator netlist's hand estimate
*   at tt is 0.3..0.45 mV at the latch input (4kT/gm of Ms1/Ms2 over 1/(2 T_int), T_int
*   0.1..0.2 ns), 40..62 uV at the comparator's input, to be added in quadrature.
* cmp_gain: G0, the preamp's gain from outf to xa - xb at 1 kHz.
* outf_noise_uv: the rms noise on outf in this deck over 1 kHz..10 GHz (the op-amp as a
*   follower through the filter, and the filter's own resistor); the integrator's output noise
*   during a conversion is the model bench's.
* flt_tau_us: the filter's delay to a ramp, its R*C: from the phase of outf/out at 1 kHz
*   (tau = -phase/(2 pi f); 2 pi f tau ~ 0.013 there, first order to 1e-4).
* flt_r_mohm: the filter's resistance, from a 1 A ac current into outf with out held by the
*   op-amp (R = |Z|/cos(phase) at 1 kHz); flt_c_pf = tau/R, its effective capacitance.
* flt_noise_ratio: the filter resistor's noise PSD on outf at 1 kHz, less the op-amp's share
*   (|outf/out|^2 times the PSD on out), over 4kTR, with 4kT taken from a plain 1 MOhm resistor
*   at the same temperature (1 = a resistor's thermal noise; a noiseless model gives ~0).
* Figures (core extracted, 2026-12-25): cmp_noise_uv 131.6 tt, 111.4 ss_cold, 154.0 ff_hot,
*   121.5 sf_cold, 154.6 ff_hot_low; flt_tau_us 1.65, 1.95, 1.37, 1.24, 1.37; flt_noise_ratio
*   0.998..0.999. About 2 s a corner.
* Self-contained (one .include, no files read or written). KLU breaks .noise: sparse solver.
* The noise analysis saves nothing when a .save list is given: no .save here.

.include $ROOT/netlist/core.spice

vdd  vdd 0 {vdd}
vss  vss 0 0
vvcm vcm 0 {vcm}
* clock held high: the latch precharged, the preamp continuous
vclk clk 0 {vdd}
xc   vdd vss vcm vg out clk cmp core
* the follower with vx from vg to out: out = vg + vx, vg held at vcm by the loop
vx   out vg dc 0 ac 1
* the filter's R: a current into outf (ac 0 until the second ac run)
iz   0 xc.outf dc 0 ac 0
* 4kT at this corner's temperature: a plain resistor's noise
rref nref 0 1Meg
.option sparse

.control
set num_threads=1
op
* ---- the responses: H = (xa - xb)/outf, the filter's outf/out, driven by vx ----
ac dec 20 1k 10g
let hx = (v(xc.xcmp.xa) - v(xc.xcmp.xb))/v(xc.outf)
let hx2 = mag(hx)^2
let hf = v(xc.outf)/v(out)
let g0 = mag(hx[0])
let tau = -ph(hf[0])/(2*pi*frequency[0])
set acp = $curplot
* ---- R: 1 A into outf, vx quiet ----
alter @vx[acmag] = 0
alter @iz[acmag] = 1
ac lin 1 1k 1k
let rz = mag(v(xc.outf))/cos(ph(v(xc.outf)))
set rv = "$&rz"
alter @iz[acmag] = 0
alter @vx[acmag] = 1
* ---- the noise at the preamp's output and on outf, same grid as the ac run (a noise run
* over many points leaves its totals as the current plot, its spectrum the one before) ----
noise v(xc.xcmp.xa, xc.xcmp.xb) vx dec 20 1k 10g
setplot previous
set nxp = $curplot
noise v(xc.outf) vx dec 20 1k 10g
setplot previous
set nfp = $curplot
* ---- the flt ratio: PSD on outf and on out at 1 kHz, a plain resistor's beside (a run at
* one frequency makes its spectrum plot only) ----
noise v(xc.outf) vx dec 1 1k 1k
let sf1 = onoise_spectrum^2
set sf1v = "$&sf1"
noise v(out) vx dec 1 1k 1k
let so1 = onoise_spectrum^2
set so1v = "$&so1"
noise v(nref) vx dec 1 1k 1k
let sr1 = onoise_spectrum^2
set sr1v = "$&sr1"
* ---- integrate over 1 kHz..10 GHz (trapezoids on the log grid) ----
setplot $acp
let f = frequency
let sx = {$nxp}.onoise_spectrum^2
let so = {$nfp}.onoise_spectrum^2
let n = length(f)
if length(sx) ne n
  echo "cmp_noise: the ac and noise grids differ"
  quit 1
end
if length(so) ne n
  echo "cmp_noise: the ac and noise grids differ"
  quit 1
end
let own2 = 0
let outf2 = 0
let i = 1
while i lt n
  let df = f[i] - f[i-1]
  let a0 = sx[i-1] - hx2[i-1]*so[i-1]
  let a1 = sx[i] - hx2[i]*so[i]
  let own2 = own2 + (a0 + a1)/2*df
  let outf2 = outf2 + (so[i-1] + so[i])/2*df
  let i = i + 1
end
if g0 lt 2
  echo "cmp_noise: preamp gain under 2 (bias off or a wrong operating point)"
  quit 1
end
if own2 le 0
  echo "cmp_noise: the comparator's own noise came out non-positive"
  quit 1
end
let cmp_noise_uv = sqrt(own2)/g0*1e6
let cmp_gain = g0
let outf_noise_uv = sqrt(outf2)*1e6
let flt_tau_us = tau*1e6
let flt_r_mohm = $rv/1e6
let flt_c_pf = tau/$rv*1e12
let hf1 = mag(hf[0])^2
let flt_noise_ratio = (($sf1v - hf1*$so1v)/$rv)/($sr1v/1e6)
print cmp_noise_uv cmp_gain outf_noise_uv flt_tau_us flt_r_mohm flt_c_pf flt_noise_ratio
.endc
.end
