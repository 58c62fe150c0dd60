* sw_ron: the input multiplexer's on-resistance at its real current, its break-before-make
* and its error at rfar while integrating (Rapdual).
* inmux_ron_kohm: channel IN closed (sel_in = vdd), vin swept 0..1.625 V, 56 nA
*   (1.125 V / 20 MOhm, the largest integrating current) drawn from rfar; Ron = (vin - rfar)/56 nA,
*   worst over the sweep.
* inmux_bbm_ns: the select lines step through the conversion's order gnd -> ref -> in -> ref -> gnd,
*   the rising line 0.2 ns before the falling one (flop skew), 0.1 ns edges. A channel conducts
*   while its NMOS gate is above 10% of vdd or its PMOS gate below 90%; the figure is the
*   smallest gap, over the four changes, between the old channel's last device off and the new
*   channel's first device on (negative = overlap).
* inmux_runup_err_mv, inmux_rundown_err_mv: the error at rfar while integrating, from the off
*   channels' leakage and the drops, with vin = 0.75 V through 10 kOhm (the largest source
*   impedance) and rfar loaded by 20 MOhm to vcm (rint): run-up (IN selected) v(rfar) - 0.75 V,
*   run-down (REF selected) v(rfar) - vrefp. At 1.7 V and 105 C an lvt PMOS whose source sits
*   at vrefp (1.625 V) has only 75 mV of off bias and leaks a few hundred nA.

vdd  vdd 0 {vdd}
vss  vss 0 0
vvcm vcm 0 {vcm}
vref vrefp 0 {vrefp}

* ---- Ron: inmux, channel IN ----
vvin vin 0 0
vsin sin 0 {vdd}
vsgn sgn 0 0
vsrf srf 0 0
xm1  vdd vss vin vrefp sin sgn srf rfar1 inmux
iin  rfar1 0 56n

* ---- break-before-make: inmux switching in the conversion's order ----
* sel_gnd: on until 100.2n, on again from 400n
* sel_ref: on 100n..200.2n and 300n..400.2n; sel_in: on 200n..300.2n
vbg  bg 0 pwl(0 {vdd} 100.2n {vdd} 100.3n 0 400n 0 400.1n {vdd})
vbr  br 0 pwl(0 0 100n 0 100.1n {vdd} 200.2n {vdd} 200.3n 0 300n 0 300.1n {vdd} 400.2n {vdd} 400.3n 0)
vbi  bi 0 pwl(0 0 200n 0 200.1n {vdd} 300.2n {vdd} 300.3n 0)
xm3  vdd vss vin3 vrefp bi bg br rfar3 inmux
vin3 vin3 0 0.75
rld  rfar3 vcm 20Meg

* ---- error at rfar while integrating: run-up (IN) and run-down (REF) ----
vsu  vsu 0 0.75
rsu  vsu vinu 10k
xm4  vdd vss vinu vrefp vdd vss vss rfaru inmux
rlu  rfaru vcm 20Meg
vsd  vsd 0 0.75
rsd  vsd vind 10k
xm5  vdd vss vind vrefp vss vss vdd rfard inmux
rld2 rfard vcm 20Meg

.save v(vin) v(rfar1) v(rfaru) v(rfard) v(vrefp) v(vdd)
.save v(xm3.n_in) v(xm3.p_in) v(xm3.n_gnd) v(xm3.p_gnd) v(xm3.n_ref) v(xm3.p_ref)

.control
set num_threads=1
dc vvin 0 1.625 0.025
let ron = (v(vin) - v(rfar1))/56e-9
let inmux_ron_kohm = vecmax(ron)/1e3
let vv = v(vin)
let rmax = vecmax(ron)
let vin_worst = -1
let i = 0
while i lt length(ron)
  if ron[i] ge rmax
    let vin_worst = vv[i]
  end
  let i = i + 1
end
let inmux_runup_err_mv = (v(rfaru)[0] - 0.75)*1e3
let inmux_rundown_err_mv = (v(rfard)[0] - v(vrefp)[0])*1e3
print inmux_runup_err_mv inmux_rundown_err_mv
echo "vin at the worst inmux Ron: $&vin_worst V"
print inmux_ron_kohm

tran 0.01n 500n
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
* gnd -> ref at 100 ns
meas tran a_n when v(xm3.n_gnd)=$&lo fall=1 td=90n
meas tran a_p when v(xm3.p_gnd)=$&hi rise=1 td=90n
meas tran b_p when v(xm3.p_ref)=$&hi fall=1 td=90n
meas tran b_n when v(xm3.n_ref)=$&lo rise=1 td=90n
let gap1 = min(b_p, b_n) - max(a_n, a_p)
* ref -> in at 200 ns
meas tran c_n when v(xm3.n_ref)=$&lo fall=1 td=190n
meas tran c_p when v(xm3.p_ref)=$&hi rise=1 td=190n
meas tran d_p when v(xm3.p_in)=$&hi fall=1 td=190n
meas tran d_n when v(xm3.n_in)=$&lo rise=1 td=190n
let gap2 = min(d_p, d_n) - max(c_n, c_p)
* in -> ref at 300 ns
meas tran e_n when v(xm3.n_in)=$&lo fall=1 td=290n
meas tran e_p when v(xm3.p_in)=$&hi rise=1 td=290n
meas tran f_p when v(xm3.p_ref)=$&hi fall=1 td=290n
meas tran f_n when v(xm3.n_ref)=$&lo rise=1 td=290n
let gap3 = min(f_p, f_n) - max(e_n, e_p)
* ref -> gnd at 400 ns
meas tran g_n when v(xm3.n_ref)=$&lo fall=1 td=390n
meas tran g_p when v(xm3.p_ref)=$&hi rise=1 td=390n
meas tran h_p when v(xm3.p_gnd)=$&hi fall=1 td=390n
meas tran h_n when v(xm3.n_gnd)=$&lo rise=1 td=390n
let gap4 = min(h_p, h_n) - max(g_n, g_p)
let inmux_bbm_ns = min(min(gap1, gap2), min(gap3, gap4))*1e9
print inmux_bbm_ns
.endc
.end
