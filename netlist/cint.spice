* cint: the 30 pF integrating capacitor of Rapdual (top = vg, bot = op-amp out).
* sky130_fd_pr__cap_mim_m3_1: bottom plate metal3 (to bot, the op-amp's low-impedance output),
* top plate reached on metal4 (to vg, so the virtual ground sees no plate-to-substrate load).
*
* Kit model (models_capacitors.spice): C = Ca*(w + dw)*(l + dw), w, l in um;
* Ca = 2.00 fF/um^2 (1.78 low, 2.23 high), dw = 0.15 um (0.055 low, 0.245 high).
* Largest unit of the kit's Magic generator: 30 x 30 um (lmax, wmax). So 18 units of
* 28.72 x 28.72 um in a 3 x 6 array (pitch 29.56 um at capm.2a spacing 0.84 um):
*   tt   18 * 2.00f * 28.87^2  = 30.00 pF
*   low  18 * 1.78f * 28.775^2 = 26.53 pF (-11.6%)
*   high 18 * 2.23f * 28.965^2 = 33.68 pF (+12.3%)
* Separate instances (not mult): each unit takes its own mismatch draw, as drawn.
.subckt cint top bot vss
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
* Bottom-plate wire load, from the Magic extraction rules for metal3 over field
* (12.37 aF/um^2, 40.99 aF/um of edge). The 18 bottom plates are one metal3 sheet
* (capm.3: metal3 surrounds each cap by 0.14 um):
*   6*28.72 + 5*0.84 + 0.28 = 176.80 um by 3*28.72 + 2*0.84 + 0.28 = 88.12 um
*   area 15 580 um^2 -> 192.7 fF; perimeter 529.8 um -> 21.7 fF; total 214 fF.
* It stays in the schematic until cint is drawn and extracted (then it goes).
Cbot bot vss 214f
.ends cint
