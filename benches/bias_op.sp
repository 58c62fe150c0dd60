* bias_op: the bias cell's output currents, supply current and line regulation (Rapdual).
* Each output sources into an NMOS diode like the consumers' own (W/L = 1/4, as in the
* op-amp and the comparator), through a 0 V source that measures it. vdd is swept 1.7..1.9 V.
* Prints ib_op_ua and ib_cmp_ua at the corner's vdd, bias_supply_ua (all of the cell's supply
* current there) and ib_line_pct: the largest change of either output over 1.7..1.9 V,
* relative to its value at 1.8 V, in %.
* The forced operating state: .nodeset on the resistor's top node (the start-up is the
* bias_startup bench's).

vdd  vdd 0 {vdd}
vss  vss 0 0
xb   vdd vss o1 o2 bias
vm1  o1 d1 0
vm2  o2 d2 0
xd1  d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
xd2  d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
vt   vtop 0 {vdd}
.nodeset v(xb.nr)=0.07

.save i(vm1) i(vm2) i(vdd) v(xb.nr)

.control
set num_threads=1
op
let ib_op_ua = i(vm1)*1e6
let ib_cmp_ua = i(vm2)*1e6
let bias_supply_ua = -i(vdd)*1e6
print ib_op_ua ib_cmp_ua bias_supply_ua
dc vdd 1.7 1.9 0.01
let a = i(vm1)
let b = i(vm2)
let a0 = a[10]
let b0 = b[10]
let da = vecmax(abs(a - a0))/a0
let db = vecmax(abs(b - b0))/b0
let ib_line_pct = 100*max(da, db)
print ib_line_pct
.endc
.end
