# CI: 181 CPU-minutes against 160 on a slower machine

Seen: `.ci/run` on a clean clone of 67845c4 with an empty HOME (2026-12-26, 13:06 to 13:38 UTC)
exited 0 with the same verdicts and figures as the run of dbd4a39 (03:41 UTC, 149.4
CPU-minutes), but printed 10869 s of CPU (user + sys), 181.1 minutes, against the 160-minute
limit. 67845c4 changed only the datasheet's pin table.

Cause: the machine. One convert run at 0.75 V at tt (`signoff sim signoff/rapdual.toml convert
--corner tt --at vin=0.75 --at tm=0 --samples 0`, every cell extracted) took 157 s of user CPU
alone on the machine, against 131 s on the earlier session's: 1.20 times, as CI's 181.1 against
149.4 (1.21 times). The design had left about 7 % of the limit spare, less than the spread
between machines. Of the CPU, from the run folders' file times (wall
time a run, about its CPU with one thread): the 21 convert runs about 87 minutes, the core's
core_supply deck 15 (5 runs of 175 s), the comparator's offset decks 14, the model bench about
30 over its five corners.

Fix, two bench changes, no row, sample count or corner cut:
- The 8 mismatch samples of pre_rd_mismatch ran whole conversions at zero input (about 270 s
  each) for one figure read when PRE_RD ends. benches/convert.sp takes `pre_only = 1`: it stops
  at 115 us (PRE_RD's 73-clock timeout ends by 111 us) and prints pre_rd alone; the row sets it.
  At tt the nominal run read pre_rd = 59 both ways, in about 60 s against 270 s.
- core_supply held its step to 0.05 ns over 12 us (240 000 steps, 175 s a corner), from the
  known trap of a StrongARM left numerically balanced by a large step (ten times the current).
  With gear and trtol = 1 a 1 ns step reads 0.06 to 0.10 % lower at the five corners (tt
  3.6696 against 3.6724 uA; a 50 ns step 0.04 to 0.08 % lower), 13 s a corner: a small
  systematic shift, not the trap. The deck now checks the trap itself: o1 and o2 must be
  0.8 vdd apart at the end of each averaged clock's evaluation, and a measure that fails
  counts as unresolved, or it prints no figure (copies that sample in precharge, where
  o1 = o2, or read a node that does not exist print none: 8 of 8 unresolved).

KLU (`option klu`) was tried on one convert run at tt: 5 to 15 % less CPU in two tries, with
power_uw moved in its fifth digit; the time is in the devices' evaluation (ngspice's rusage:
matrix load 102 s of 146 s), not the solve. Not taken.

Result: the clean-clone CI of fbdb6fa on the same machine (13:54 UTC) took 133.2 CPU-minutes,
23 min 29 s, exit 0, with the same verdicts; the 8 samples read pre_rd 56, 62, 59, 63, 58, 57,
61, 61 as before, and core_supply 2.69 to 5.01 uA.
After that run the core_supply deck was mended so that a failed measure of o1 or o2 counts as
unresolved (it had kept the previous clock's value); the final CI below reads the same
currents at the five corners.
The final clean-clone CI of 6d23ad8 (14:19 UTC) gave the same results table and took 173.5
CPU-minutes, 28 min 51 s: every simulation ran about 1.27 times as long as at 13:54 UTC (the
convert deck at tt 208 s against 160 s) on the same machine. The limit is therefore not met
with a margin for this machine's spread. What is left is not duplicated work in one run: the
21 convert decks (about 74 minutes in that run) and the model bench (about 9 minutes of wall
time a corner, its transistor conversion and offset seeds beside the sign-off's own, which no
run can share with it).
