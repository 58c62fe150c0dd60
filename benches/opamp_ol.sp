* opamp_ol: the op-amp cell's own figures (Rapdual), bias + opamp schematic.
* The op-amp as an inverting amplifier of gain -1 about vcm (100 MOhm in, 100 MOhm back),
* inp at vcm: its inputs stay at vcm, as in the integrator, while out is swept.
* opamp_supply_ua: the op-amp's supply current (its vdd pin) with out at vcm.
* swing_lo_v, swing_hi_v: the range of out, around vcm, over which the op-amp's incremental
*   DC gain -d(out)/d(vg) stays at or above 66 dB (the open-loop gain row), at the corner's vdd.
*   The converter needs 1.05..1.52 V at 1.7 V.
* gain_min_db: the smallest incremental gain over out = 1.05..1.52 V (the run-up peaks near
*   1.51 V at RC 375 us).
* pair_vds_v: the input pair's drain-source voltage, o1 - tail (inner nets of the op-amp),
*   with out at vcm: its headroom out of triode. The vectors are saved by name, so a renamed
*   net leaves them undefined and voids the run.

vdd  vdd 0 {vdd}
vop  vddop 0 {vdd}
vss  vss 0 0
vvcm vcm 0 {vcm}
vsrc src 0 {vcm}
xb   vdd vss ibop ibcmp bias
xop  vddop vss vcm vg out ibop opamp
xd   ibcmp ibcmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
r1   src vg 100Meg
r2   vg  out 100Meg
.nodeset v(xb.nr)=0.07

* tight tolerances: vg moves by well under a microvolt a step
.option reltol=1e-7 vntol=1e-12 abstol=1e-16

.save v(out) v(vg) i(vop) v(xop.o1) v(xop.tail)

.control
set num_threads=1
* src 0.5..1.75 V: out runs 1.75..0.5 V; index 125 is src = vcm
dc vsrc 0.5 1.75 0.005
let k0 = 125
let iop = -i(vop)
let opamp_supply_ua = iop[k0]*1e6
let vo = v(out)
let a = -deriv(v(out))/deriv(v(vg))
let adb = db(abs(a))
let ok = adb ge 66
let n = length(ok)
let lo = k0
let hi = k0
let i = k0
while i lt n
  if ok[i] gt 0.5
    let lo = i
  else
    break
  end
  let i = i + 1
end
let i = k0
while i ge 0
  if ok[i] gt 0.5
    let hi = i
  else
    break
  end
  let i = i - 1
end
let swing_lo_v = vo[lo]
let swing_hi_v = vo[hi]
* smallest gain with out inside 1.05..1.52 V
let inr = (vo ge 1.05) * (vo le 1.52)
let gmin = 1000
let npts = 0
let i = 0
while i lt n
  if inr[i] gt 0.5
    let npts = npts + 1
    if adb[i] lt gmin
      let gmin = adb[i]
    end
  end
  let i = i + 1
end
* no sweep point inside 1.05..1.52 V: fail loudly (an undefined vector voids the run)
if npts lt 1
  let gain_min_db = no_point_in_1v05_to_1v52
else
  let gain_min_db = gmin
end
print opamp_supply_ua swing_lo_v swing_hi_v gain_min_db
* pair headroom at out = vcm (index k0); printed alone, so that a missing net costs only
* this figure (ngspice then prints no line for it and the row is not measured)
let vo1 = v(xop.o1)
let vtail = v(xop.tail)
let pair_vds_v = vo1[k0] - vtail[k0]
print pair_vds_v
.endc
.end
