# Rapdual logic flow: sign-off figures from the routed design, one Liberty corner a session
# (run by flow/run.sh in openroad, once for each corner). The final layout with the flow's
# own extraction (OpenRCX, 6_final.spef; one extraction, at the platform's nominal rules),
# the constraints read as after the tree (5 % derate, propagated clock), recovery and removal
# checked. MODE = timing prints this corner's worst setup and hold slack; MODE = power prints
# the total power with the activity of the gate-level conversions (read_vcd).
# Env: RESULTS, SPEF, LIB, CORNER, MODE, RAPDUAL_SDC, REPORT, and for power VCD, VCD_SCOPE.

set report $::env(REPORT)
set corner $::env(CORNER)
read_liberty $::env(LIB)
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
read_spef $::env(SPEF)
source $::env(RAPDUAL_SDC)
sta::set_recovery_removal_checks_enabled 1

set fh [open $report a]
puts $fh "\n# ==== corner $corner ($::env(LIB)), $::env(MODE) ===="
close $fh
report_parasitic_annotation >> $report

if {$::env(MODE) eq "timing"} {
  report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
  check_setup -verbose >> $report
  report_checks -path_delay max -format full_clock_expanded -digits 3 >> $report
  report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report
  report_checks -path_delay max -from [all_inputs] -digits 3 >> $report
  report_checks -path_delay max -to [all_outputs] -digits 3 >> $report
  set s [sta::time_sta_ui [sta::worst_slack_cmd max]]
  set h [sta::time_sta_ui [sta::worst_slack_cmd min]]
  puts [format "setup_slack_ns = %.4f" $s]
  puts [format "hold_slack_ns = %.4f" $h]
} else {
  read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)
  report_power >> $report
  set p [sta::design_power [sta::cmd_scene]]
  puts [format "power_uw = %.4f" [expr {[lindex $p 3] * 1e6}]]
}
