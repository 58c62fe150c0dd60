#!/bin/sh
# The conversion control's self-checking bench under Icarus Verilog: prints "checks = N" and
# "failures = N". Exits non-zero when it can't compile or run, or prints no failures line.
# RTL_DIR (default rtl) names the folder of rapdual_trim.sv and rapdual_ctrl.sv, for a patched copy.
set -eu
out=${SIGNOFF_DIR:-build/logic}
rtl=${RTL_DIR:-rtl}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/rapdual_ctrl_tb.vvp" "$rtl/rapdual_trim.sv" "$rtl/rapdual_ctrl.sv" tb/rapdual_ctrl_tb.sv
vvp -n "$out/rapdual_ctrl_tb.vvp" > "$out/tb.log"
cat "$out/tb.log"
grep -q '^checks = [0-9]' "$out/tb.log"
grep -q '^failures = [0-9]' "$out/tb.log"
