# Logic: the trim's own latch clock gate read 0 ns of setup slack

Seen: the first cut of the calibration gated the trim's 29 flip-flops with a latch and an AND
written in the RTL (`always_latch if (!clk) en_l <= cal_en; assign gclk = clk & en_l`). The
flow (`SIGNOFF_DIR=build/logic/flow_a sh flow/run.sh`, 2026-12-25 17:31 UTC) met every row but
printed `setup_slack_ns = 0.0000` at all four Liberty corners, where the conversion control
alone had 97.9 ns.

Cause: cal_en depends on cmp, which arrives 600 ns into the period, 100 ns after the latch
opens on the falling edge. OpenSTA times the path into a transparent latch by borrowing:
102.6 ns borrowed of 499.6 ns allowed, reported as slack 0. The real margin (the AND's gating
check, 395.9 ns) was there, but the figure that the logic_setup_slack row reads said nothing.

Fix: the kit's integrated clock gate, `sky130_fd_sc_hd__dlclkp_1` (the same latch and AND in
one cell, which the Liberty marks as a clock gate), instanced in `rtl/rapdual_ctrl.sv`. Timing
now checks cal_en against the rising edge. The RTL benches and the d_cosim build compile the
kit's functional model of the cell (`primitives.v`, `sky130_fd_sc_hd.v`, `-DFUNCTIONAL`).
Run `SIGNOFF_DIR=build/logic/flow_b sh flow/run.sh` (2026-12-25 17:47 UTC): setup slack
97.87 ns (slow), hold 0.1047 ns (fast), 0 violations, 2.7385 uW at tt (2.68 uW with the
latch of our own); gate-level conversions 3, failures 0.
