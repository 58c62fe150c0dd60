* rint_value: the integrating resistor alone at this corner (Rapdual), with the body's
* temperature coefficient and noise restored around it (rint_tc).
* rint_mohm: far end at 0 V, vg at vcm, as while integrating vin = 0: R = vcm / I, at this
*   corner's temperature.
* rint_m40_mohm, rint_27_mohm, rint_105_mohm: R over temperature (a dc sweep of the temperature
*   at this corner's process and passives); rint_cold_pct, rint_hot_pct: the change from 27 C
*   to -40 C and to 105 C, in % (the kit's res_xhigh_po coefficient: about +18 / -18).
* rint_noise_ratio: rint's open-circuit noise PSD at 10 Hz over 4kTR, taken from a plain
*   resistor at the same temperature (1 = a resistor's thermal noise; the kit's body alone
*   gives 0 in ngspice).

.include $ROOT/netlist/rint_tc.spice

vss  vss 0 0
vvcm vg  0 {vcm}
vfar rfar 0 0
xr   rfar vg vss rint_tc

* noise: rint alone, one end on vss, the other open but for a 1 TOhm dc path; beside it a
* plain 20 MOhm resistor (thermal noise at the same temperature) as the reference
xrn  vss nb vss rint_tc
rbig nb 0 1T
rref nr 0 20Meg
vnin nin 0 dc 0 ac 1
rnin nin 0 1

* no .save: the noise analysis saves nothing when a .save list is given (op, dc and noise only)
.option sparse

.control
set num_threads=1
op
let rint_mohm = @vvcm[dc]/abs(i(vvcm))/1e6
print rint_mohm
set rv = "$&rint_mohm"
* rint against temperature: -40, 27 and 105 C (points 0, 67 and 145 of a 1 K sweep)
dc temp -40 105 1
let rt = @vvcm[dc]/abs(i(vvcm))/1e6
let rint_m40_mohm = rt[0]
let rint_27_mohm = rt[67]
let rint_105_mohm = rt[145]
let rint_cold_pct = 100*(rint_m40_mohm/rint_27_mohm - 1)
let rint_hot_pct = 100*(rint_105_mohm/rint_27_mohm - 1)
print rint_m40_mohm rint_27_mohm rint_105_mohm rint_cold_pct rint_hot_pct
noise v(nb) vnin dec 1 10 10
let snb = onoise_spectrum^2
set sb = "$&snb"
noise v(nr) vnin dec 1 10 10
let snr = onoise_spectrum^2
* both at this temperature: (S/R) of rint over (S/R) of the plain resistor
let rint_noise_ratio = ($sb/($rv*1e6))/(snr/20e6)
print rint_noise_ratio
.endc
.end
