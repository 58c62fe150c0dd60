* rstsw_leak: leakage of the open reset switch into the virtual ground, and its on-resistance
* closed (Rapdual).
* rstsw open (rst = 0); vg held by a source at vcm, out at the ends of its range,
* 1.05 V and 1.50 V. Prints rstsw_leak_pa = the larger |current into vg|, in pA.
* Also rstsw_leak_os_pa: the same with vg at vcm +- 7 mV (the op-amp's 3-sigma offset),
* where TG1 no longer sees 0 V; information for the error budget, not a row.
* rstsw_ron_kohm: the switch closed (rst = vdd), vg held at vcm, 100 nA drawn from out;
*   Ron = (vcm - out)/100 nA.
* Operating point: the cell has no latch (two inverters), so op is unique.

vdd  vdd 0 {vdd}
vss  vss 0 0
vvcm vcm 0 {vcm}
vrst rst 0 0

* out at 1.05 V and 1.50 V, vg at vcm
vg1  g1 0 {vcm}
vo1  o1 0 1.05
x1   vdd vss g1 o1 vcm rst rstsw
vg2  g2 0 {vcm}
vo2  o2 0 1.50
x2   vdd vss g2 o2 vcm rst rstsw
* the same with vg 7 mV off vcm, both signs
vg3  g3 0 {vcm+7m}
vo3  o3 0 1.05
x3   vdd vss g3 o3 vcm rst rstsw
vg4  g4 0 {vcm-7m}
vo4  o4 0 1.50
x4   vdd vss g4 o4 vcm rst rstsw
vg5  g5 0 {vcm+7m}
vo5  o5 0 1.50
x5   vdd vss g5 o5 vcm rst rstsw
vg6  g6 0 {vcm-7m}
vo6  o6 0 1.05
x6   vdd vss g6 o6 vcm rst rstsw

* closed, for Ron
vrs  rs 0 {vdd}
vgc  gc 0 {vcm}
xc   vdd vss gc oc vcm rs rstsw
irs  oc 0 100n

.save i(vg1) i(vg2) i(vg3) i(vg4) i(vg5) i(vg6) v(oc) v(vcm)

.control
set num_threads=1
op
let l1 = abs(i(vg1))*1e12
let l2 = abs(i(vg2))*1e12
let l3 = abs(i(vg3))*1e12
let l4 = abs(i(vg4))*1e12
let l5 = abs(i(vg5))*1e12
let l6 = abs(i(vg6))*1e12
let rstsw_leak_pa = max(vecmax(l1), vecmax(l2))
let rstsw_leak_os_pa = max(max(max(vecmax(l3), vecmax(l4)), vecmax(l5)), vecmax(l6))
print l1 l2 l3 l4 l5 l6
let rstsw_ron_kohm = (v(vcm) - v(oc))/100e-9/1e3
print rstsw_leak_pa rstsw_leak_os_pa rstsw_ron_kohm
.endc
.end
