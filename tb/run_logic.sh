#!/bin/sh
# The conversion control's self-checking bench under Icarus Verilog: prints "checks = N" and
# "failures = N". Exits non-zero when it can't compile or run, or prints no failures line.
# RTL_DIR (default rtl) names the folder of rapdual_trim.sv and rapdual_ctrl.sv, for a patched copy.
set -eu
out=${SIGNOFF_DIR:-build/logic}
rtl=${RTL_DIR:-rtl}
mkdir -p "$out"
# the trim's clock gate is the kit's sky130_fd_sc_hd__dlclkp_1: its functional model from the kit
: "${PDK_ROOT:?PDK_ROOT is not set}"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY= -s rapdual_ctrl_tb -o "$out/rapdual_ctrl_tb.vvp" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
    "$rtl/rapdual_trim.sv" "$rtl/rapdual_ctrl.sv" tb/rapdual_ctrl_tb.sv
vvp -n "$out/rapdual_ctrl_tb.vvp" > "$out/tb.log"
cat "$out/tb.log"
grep -q '^checks = [0-9]' "$out/tb.log"
grep -q '^failures = [0-9]' "$out/tb.log"
