* rapdual: the whole converter's analog part.
* core + input multiplexer + integrator reset switch + 20 MOhm rint + 30 pF cint.
* The conversion control (rtl/rapdual_ctrl.sv) drives sel_in, sel_gnd, sel_ref, rst_int
* and samples cmp. A parent: decks .include it and netlist/core.spice.
.subckt rapdual vdd vss vin vrefp vcm clk sel_in sel_gnd sel_ref rst_int cmp
xcore vdd vss vcm vg out clk cmp core
xmux  vdd vss vin vrefp sel_in sel_gnd sel_ref rfar inmux
xrint rfar vg vss rint
xcint vg out vss cint
xrst  vdd vss vg out vcm rst_int rstsw
.ends rapdual
