* rapdual: the converter's analog part for simulation (core, inmux, rint_tc, cint, rstsw)
* A parent: decks .include it with netlist/core.spice and netlist/rint_tc.spice.
.subckt rapdual vdd vss vin vrefp vcm clk sel_in sel_gnd sel_ref rst_int cmp
xcore vdd vss vcm vg out clk cmp core
xmux  vdd vss vin vrefp sel_in sel_gnd sel_ref rfar inmux
xrint rfar vg vss rint_tc
xcint vg out vss cint
xrst  vdd vss vg out vcm rst_int rstsw
.ends rapdual
