* opamp_ol: the op-amp cell's own figures (Rapdual), bias + opamp schematic.
* opamp_supply_ua: the op-amp's supply current (its vdd pin) in the follower at vcm.
* swing_lo_v, swing_hi_v: the follower's input swept 0.8..1.75 V; the range of out over which
*   the follower's error stays within 2 mV of its error at vcm (gain kept above ~54 dB),
*   at the corner's vdd. The row needs 1.05..1.50 V at 1.7 V.
* The loop gain with its real load is the opamp_ac bench's (core).

vdd  vdd 0 {vdd}
vop  vddop 0 {vdd}
vss  vss 0 0
vin  inp 0 {vcm}
xb   vdd vss ibop ibcmp bias
xop  vddop vss inp out out ibop opamp
xd   ibcmp ibcmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
.nodeset v(xb.nr)=0.07

.save v(out) v(inp) i(vop)

.control
set num_threads=1
op
let opamp_supply_ua = -i(vop)*1e6
let e0 = v(out) - v(inp)
print opamp_supply_ua
dc vin 0.8 1.75 0.005
let err = abs(v(out) - v(inp) - e0[0])
let ok = err lt 2m
* contiguous range around vcm where ok
let n = length(ok)
let k0 = 65
let lo = k0
let hi = k0
let i = k0
while i ge 0
  if ok[i] gt 0.5
    let lo = i
  else
    break
  end
  let i = i - 1
end
let i = k0
while i lt n
  if ok[i] gt 0.5
    let hi = i
  else
    break
  end
  let i = i + 1
end
let vo = v(out)
let swing_lo_v = vo[lo]
let swing_hi_v = vo[hi]
print swing_lo_v swing_hi_v
.endc
.end
