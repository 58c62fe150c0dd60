* cint_value: the integrating capacitor alone at this corner (Rapdual).
* cint_pf: top plate (vg) driven with 1 V ac at 1 kHz, bottom plate (out) at 1.2 V dc:
*   C = |I| / (2 pi f), top to bottom only.
* cint_top_ff, cint_bot_ff: each plate's capacitance to vss (the substrate): both plates
*   driven by the same 1 V ac, so no current flows between them; the top plate's (vg's) is
*   what the virtual ground carries, the bottom plate's loads the op-amp's output.

vss  vss 0 0
vtop top 0 dc 0 ac 1
vbot bot 0 1.2
xc   top bot vss cint

vt2  top2 0 dc 0 ac 1
vb2  bot2 0 dc 1.2 ac 1
xc2  top2 bot2 vss cint

.control
set num_threads=1
ac lin 1 1k 1k
let cint_pf = abs(i(vtop))/(2*pi*1e3)*1e12
let cint_top_ff = abs(i(vt2))/(2*pi*1e3)*1e15
let cint_bot_ff = abs(i(vb2))/(2*pi*1e3)*1e15
print cint_pf cint_top_ff cint_bot_ff
.endc
.end
