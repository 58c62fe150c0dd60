# Logic flow: the first cut's figures could not be read

Seen: the first cut of `flow/run.sh` ran the stock flow
to the end (routing complete, 0 violations in the log) and then failed twice before it
printed a figure:

1. `flow: no DRC count in .../5_2_route.log`: the script looked for "Total number of
   violations = N", which this OpenROAD (26Q2) does not print; its router prints
   `[INFO DRT-0199]   Number of violations = N.` after each iteration.
2. `report.tcl, 39 invalid command name "sta::find_corner"`: this OpenSTA calls its
   corners scenes; `sta::find_corner` and `sta::worst_slack_corner` are gone.

Cause: the script was written against another OpenROAD's log text and Tcl interface and
had not been run on this machine.

Fix: the violations are the last DRT-0199 count (after the completion line DRT-0198,
which the script now requires) plus the last ANT-0002 net-violation count of the route
step's log; each missing line stops the script. `flow/report.tcl` loads one Liberty file
a session, as the sign-off's own timing does, and reads `sta::worst_slack_cmd max/min`;
`flow/run.sh` runs it at ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95 (the
first cut timed three of them in one session) and keeps the worst. Power reads
`sta::design_power` at tt_025C_1v80 with the gate-level activity.

First complete run (`SIGNOFF_DIR=build/logic/flow1 sh flow/run.sh`, 2026-12-25, clkbuf_16
tree): setup slack 97.94 ns (slow), hold slack 0.165 ns (fast), 0 DRC and 0 antenna
violations, 3.73 uW at tt (see "Logic power: the clock tree over the budget").

Left as they are: 8 unannotated drivers in the SPEF are outputs with no load (five unused
half-adder SUM pins and the three clock-tree load cells `clkload*`), listed by
`report_parasitic_annotation -report_unannotated`.
