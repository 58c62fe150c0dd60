* opamp_ac: the integrator op-amp's follower loop gain, in `core` (bias, op-amp and the
* comparator's input on `out`), loaded by the integrating capacitor's bottom plate.
* Prints gain_db (DC loop gain), pm_deg, ugf_hz and peaking_db (closed-loop follower).
*
* The loop is broken at the op-amp's inverting input vg: 1 GH from out to vg closes it at
* DC (the operating point is the follower's, out = vcm + Vos), 1 F from an AC source to vg
* drives it above a few uHz. With inp = vcm, T = -v(out)/v(vg) is the loop gain.
* The load on out: the comparator inside core, and cint instanced with both plates on out,
* so only its bottom-plate wire load (bot to vss) remains, as while integrating, when cint
* itself closes the loop.

.include $ROOT/netlist/core.spice

vdd  vdd 0 {vdd}
vss  vss 0 0
vvcm vcm 0 {vcm}
vclk clk 0 0

xc vdd vss vcm vg out clk cmp core
xload out out vss cint
lb out vg 1G
cb vg inj 1
vinj inj 0 dc 0 ac 1

.save v(out) v(vg)

.control
set num_threads=1
ac dec 40 0.1 100Meg
let t = -v(out)/v(vg)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tcl = db(t/(1 + t))
meas ac g0 find tdb at=0.1
meas ac fu when tdb=0
meas ac phu find tph at=$&fu
meas ac clmax max tcl
meas ac cl0 find tcl at=0.1
let gain_db = g0
let ugf_hz = fu
let pm_deg = 180 + phu
let peaking_db = clmax - cl0
print gain_db pm_deg ugf_hz peaking_db
* the loop-gain curve for the datasheet's plot, in the run's folder: frequency, |T| (dB),
* phase of T (deg), closed-loop follower (dB)
set wr_singlescale
set wr_vecnames
wrdata opamp_ac_loop.txt tdb tph tcl
.endc
.end
