* cint: Rapdual's 30 pF integrating capacitor (top = vg, bot = the op-amp's output), as drawn
.subckt cint top bot vss
* 18 units of cap_mim_m3_1, 28.72 x 28.72 um (the generator's maximum is 30), 3 x 6 array:
* 30.00 pF at tt, 26.53 low, 33.68 high (derivation in notes/cint.md). Bottom plate (metal3)
* to bot, the low-impedance output; top plate (metal4) to vg. Separate instances, not m:
* each unit takes its own mismatch draw. vss is the substrate ring round the array: no
* device here, the extraction puts the plates' capacitance to the substrate on it.
XC01 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC02 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC03 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC04 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC05 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC06 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC07 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC08 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC09 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC10 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC11 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC12 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC13 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC14 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC15 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC16 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC17 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
XC18 top bot sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
.ends cint
