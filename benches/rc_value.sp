* rc_value: the integrator's R and C at this corner (Rapdual), rint and cint schematics.
* rint_mohm: rint with its far end at 0 V and vg at vcm, as while integrating vin = 0:
*   R = vcm / I.
* cint_pf: cint top plate driven with 1 V ac at 1 kHz, bottom plate at 1.2 V dc (out's
*   middle): C = |I| / (2 pi f). The bottom plate's wire load (to vss) is not in it.
* rc_us: the product, the integrator's time constant (600 us nominal).
* rint_noise_ratio: rint's open-circuit noise PSD at 10 Hz over 4kTR, taken from a plain
*   resistor at the same temperature (1 = a resistor's
*   thermal noise; the kit's body alone gives 0 in ngspice).

vss  vss 0 0
vvcm vg  0 {vcm}
vfar rfar 0 0
xr   rfar vg vss rint

vtop top 0 dc 0 ac 1
vbot bot 0 1.2
xc   top bot vss cint

* noise: rint alone, one end on vss, the other open but for a 1 TOhm dc path; beside it a
* plain 20 MOhm resistor (thermal noise at the same temperature) as the reference
xrn  vss nb vss rint
rbig nb 0 1T
rref nr 0 20Meg
vnin nin 0 dc 0 ac 1
rnin nin 0 1

* no .save: the noise analysis saves nothing when a .save list is given (op, ac and noise only)
.option sparse

.control
set num_threads=1
op
let rint_mohm = @vvcm[dc]/abs(i(vvcm))/1e6
print rint_mohm
set rv = "$&rint_mohm"
ac lin 1 1k 1k
let cint_pf = abs(i(vtop))/(2*pi*1e3)*1e12
print cint_pf
let rc_us = $rv*cint_pf
print rc_us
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
