* rint_tc: rint with the kit's res_xhigh_po temperature coefficient and thermal noise restored
.subckt rint_tc a b vss
xr a b vss rint
* Btc: a conductance across the string, (1/k(T) - 1)/Rbody, so that the whole reads
* Rbody*k(T) + heads, with the kit's resbody tc1, tc2 (tnom 25 C); in parallel, since a series
* correction ran away (notes/fail-rint-tempco.md). Rbody = rs*2709.377/0.2712 (leff
* = l - 0.0592 of each segment: 63.9608 + 20 x 132.2708 um).
.param rb_tc = {sw_sky130_fd_pr__res_xhigh_po_rs*2709.377/0.2712}
.param tc1_tc = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
Btc a b I = {V(a,b)*(1/(1 + tc1_tc*(temper - 25) + 2.7e-6*(temper - 25)*(temper - 25)) - 1)/rb_tc}
* Noise only (no current in op, ac or tran): Rnz's thermal noise current, copied across a-b by
* Fnz, is 4kT/R of a 20 MOhm string at this corner's sheet resistance and the body's coefficient
.model rtcm r tc1 = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
Rnz nz  vss rtcm r = {20e6*sw_sky130_fd_pr__res_xhigh_po_rs/2000}
Vnz nz  vss 0
Fnz a   b   Vnz 1
.ends rint_tc
