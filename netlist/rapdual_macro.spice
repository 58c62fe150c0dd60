* rapdual_macro: the drawn analog part of Rapdual (core, inmux, rint, cint, rstsw) as one macro
* rint in place of rint_tc: a layout can't hold its restoring elements (0.5 % of R at 27 C).
.subckt rapdual_macro vdd vss vin vrefp vcm clk sel_in sel_gnd sel_ref rst_int cmp
xcore vdd vss vcm vg out clk cmp core
xmux  vdd vss vin vrefp sel_in sel_gnd sel_ref rfar inmux
xrint rfar vg vss rint
xcint vg out vss cint
xrst  vdd vss vg out vcm rst_int rstsw
.ends rapdual_macro
