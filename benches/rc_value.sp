* rc_value: the integrator's time constant at this corner (Rapdual): rint (with the body's
* restored coefficient, rint_tc) times cint.
* rint_mohm: rint with its far end at 0 V and vg at vcm, as while integrating vin = 0:
*   R = vcm / I. cint_pf: cint's top plate driven with 1 V ac at 1 kHz, bottom plate at 1.2 V
*   dc (out's middle): C = |I| / (2 pi f); the plates' loads to vss are not in it.
* rc_us: the product, 600 us nominal.

.include $ROOT/netlist/rint_tc.spice

vss  vss 0 0
vvcm vg  0 {vcm}
vfar rfar 0 0
xr   rfar vg vss rint_tc

vtop top 0 dc 0 ac 1
vbot bot 0 1.2
xc   top bot vss cint

.control
set num_threads=1
op
let rint_mohm = @vvcm[dc]/abs(i(vvcm))/1e6
print rint_mohm
set rv = "$&rint_mohm"
ac lin 1 1k 1k
let cint_pf = abs(i(vtop))/(2*pi*1e3)*1e12
let rc_us = $rv*cint_pf
print cint_pf rc_us
.endc
.end
