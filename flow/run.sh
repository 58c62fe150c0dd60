#!/bin/sh
# Rapdual conversion control through the kit's stock OpenROAD-flow-scripts (sky130hd):
# synthesis to detailed routing and extraction, then the sign-off figures:
#   setup_slack_ns, hold_slack_ns  worst of the slow and fast corners (flow/report.tcl), 5 % derate,
#                                  recovery and removal included
#   violations                     detailed-routing DRC violations plus antenna violations left
#   power_uw                       the logic at the typical corner, converting 0.75 V back to
#                                  back, activity from a gate-level simulation of the routed
#                                  netlist (tb/rapdual_ctrl_power_tb.sv)
# Corners (Liberty files of $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib): the kit has no
# 1.7 V, 1.9 V or 105 C file, so each end takes the file just outside the range. The flow
# repairs at slow = ss_n40C_1v60 and fast = ff_n40C_1v95 (flow/config.mk); the final timing
# reads, one session each, ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, and
# keeps the worst slack of the four.
# Work goes to $SIGNOFF_DIR/orfs (a signoff run) or build/logic/flow/orfs, emptied first;
# nothing is written under $FLOW_HOME. Exits non-zero when a step fails or a figure can't
# be read.
set -eu
root=$(pwd)
[ -f "$root/flow/config.mk" ] || { echo "flow/run.sh: run it from the project's root"; exit 1; }
out=${SIGNOFF_DIR:-$root/build/logic/flow}
case "$out" in /*) ;; *) out="$root/$out" ;; esac
# RTL_DIR (default rtl) names the folder of rapdual_ctrl.sv, for a copy under development
rtl=${RTL_DIR:-rtl}
case "$rtl" in /*) ;; *) rtl="$root/$rtl" ;; esac
work="$out/orfs"
rm -rf "$work"
mkdir -p "$work"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
logs=$work/logs/sky130hd/rapdual_ctrl/base
results=$work/results/sky130hd/rapdual_ctrl/base
reports=$work/reports/sky130hd/rapdual_ctrl/base

echo "flow: ORFS make (log $work/flow.log)"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" RAPDUAL_ROOT="$root" RAPDUAL_RTL="$rtl" NUM_CORES=2 "$logs/6_report.log") > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  echo "flow: ORFS failed"
  exit 1
fi
for f in 6_final.odb 6_final.v 6_final.spef; do
  [ -s "$results/$f" ] || { echo "flow: no $results/$f"; exit 1; }
done

# Violations after detailed routing: the router's count after its last iteration (DRT-0199,
# with its completion line, DRT-0198, checked) and the antenna checker's net violations
# after routing (ANT-0002), both from the route step's log
grep -q 'DRT-0198' "$logs/5_2_route.log" || { echo "flow: detailed routing did not complete ($logs/5_2_route.log)"; exit 1; }
drc=$(grep 'DRT-0199' "$logs/5_2_route.log" | tail -1 | sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p')
[ -n "$drc" ] || { echo "flow: no DRC count in $logs/5_2_route.log"; exit 1; }
ant=$(grep 'ANT-0002' "$logs/5_2_route.log" | tail -1 | sed -n 's/.*Found \([0-9][0-9]*\) net violations.*/\1/p')
[ -n "$ant" ] || { echo "flow: no antenna count in $logs/5_2_route.log"; exit 1; }

# Activity: the routed netlist converting, with the kit's functional cell models
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/power_tb.vvp" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v" tb/rapdual_ctrl_power_tb.sv \
    > "$work/power_tb.log" 2>&1 || { tail -20 "$work/power_tb.log"; echo "flow: gate-level compile failed"; exit 1; }
vvp -n "$work/power_tb.vvp" +VCD_FILE="$work/rapdual_ctrl_power.vcd" >> "$work/power_tb.log" 2>&1 \
    || { tail -20 "$work/power_tb.log"; echo "flow: gate-level simulation failed"; exit 1; }
grep '^gl_' "$work/power_tb.log"
glf=$(sed -n 's/^gl_failures = \([0-9]*\)$/\1/p' "$work/power_tb.log")
[ "$glf" = "0" ] || { echo "flow: the routed netlist does not convert right (gl_failures = ${glf:-none})"; exit 1; }

# Timing at each Liberty corner in its own session (flow/report.tcl), the worst of them the
# figures; power at the typical corner with the gate-level activity
: > "$out/flow_report.txt"
report() {  # corner, Liberty file, mode
  RESULTS="$results" SPEF="$results/6_final.spef" RAPDUAL_SDC="$root/flow/constraint.sdc" \
  LIB="$lib/$2" CORNER="$1" MODE="$3" REPORT="$out/flow_report.txt" \
  VCD="$work/rapdual_ctrl_power.vcd" VCD_SCOPE="rapdual_ctrl_power_tb/dut" \
  openroad -threads 2 -no_init -exit "$root/flow/report.tcl" > "$work/report_$1.log" 2>&1 \
      || { tail -20 "$work/report_$1.log"; echo "flow: report at $1 failed"; exit 1; }
}
setup=""; hold=""
for c in slow:sky130_fd_sc_hd__ss_n40C_1v60.lib slow_hot:sky130_fd_sc_hd__ss_100C_1v60.lib \
         fast:sky130_fd_sc_hd__ff_n40C_1v95.lib fast_hot:sky130_fd_sc_hd__ff_100C_1v95.lib; do
  name=${c%%:*}
  report "$name" "${c#*:}" timing
  s=$(sed -n 's/^setup_slack_ns = \(-*[0-9.][0-9.]*\)$/\1/p' "$work/report_$name.log")
  h=$(sed -n 's/^hold_slack_ns = \(-*[0-9.][0-9.]*\)$/\1/p' "$work/report_$name.log")
  if [ -z "$s" ] || [ -z "$h" ]; then tail -20 "$work/report_$name.log"; echo "flow: no slack at $name"; exit 1; fi
  echo "corner $name: setup slack $s ns, hold slack $h ns"
  setup=$(awk -v a="$s" -v b="$setup" 'BEGIN { if (b == "" || a + 0 < b + 0) print a; else print b }')
  hold=$(awk -v a="$h" -v b="$hold" 'BEGIN { if (b == "" || a + 0 < b + 0) print a; else print b }')
done
report typ sky130_fd_sc_hd__tt_025C_1v80.lib power
power=$(sed -n 's/^power_uw = \([0-9.e+-][0-9.e+-]*\)$/\1/p' "$work/report_typ.log")
[ -n "$power" ] || { tail -20 "$work/report_typ.log"; echo "flow: no power figure"; exit 1; }
echo "drc_violations = $drc"
echo "antenna_violations = $ant"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + ant))"
echo "power_uw = $power"
