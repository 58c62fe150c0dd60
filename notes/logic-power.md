# Logic power: the clock tree over the budget

Seen: the first complete flow run (`SIGNOFF_DIR=build/logic/flow1 sh flow/run.sh`,
2026-12-25) gave 3.73 uW at tt (tt_025C_1v80, activity of three back-to-back conversions
of 0.75 V on the routed netlist), over the 3 uW that the architecture's power table gives
the logic. By group: sequential 1.83 uW, clock tree 1.77 uW, combinational 0.12 uW.

Cause: the stock clock-tree synthesis picked clkbuf_16 for the root and its four leaf
buffers, for 43 flip-flops at 1 MHz; their internal power was 1.16 uW of the tree's 1.77.

Fix: `CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4` in
`flow/config.mk`. Run `SIGNOFF_DIR=build/logic/flow2 sh flow/run.sh`: root and leaves
clkbuf_4, tree 1.04 uW, total 2.99 uW; setup slack 97.86 ns, hold slack 0.159 ns, 0
violations. The margin to 3 uW is thin (0.2 %). What is left is mostly the flip-flops'
own clock-pin power (1.78 uW of 43 flip-flops, clocked every cycle); the next lever would
be a clock gate on the 19 result and mode registers, which hold for all but one clock of
a conversion. Not tried. Tried and dropped: CTS_CLUSTER_SIZE = 25 with
CTS_CLUSTER_DIAMETER = 100 (build/logic/flow3): the H-tree still stopped at 15 sinks a
leaf, five clkbuf_4 and the same 2.99 uW.

The sign-off's own run of the committed flow (`signoff sim signoff/rapdual.toml flow --out
build/logic/flow`, 2026-12-25) gave the same figures: 2.9945 uW, setup 97.8635 ns, hold
0.159 ns, 0 violations.

Second fix, taking the margin from 0.2 % to 15 %: code and overrange are now decoded from the
count register instead of being held in nine flip-flops of their own (they change only when
count does). `SIGNOFF_DIR=build/x/flow RTL_DIR=build/x/rtl sh flow/run.sh` (a copy of rtl/ with the change)
(2026-12-25, 14:10 UTC, 34 flip-flops): 2.5438 uW at tt; setup slack 97.904 ns, hold slack
0.1485 ns, 0 violations; the logic's bench 268 checks, 0 failures, and the planted overrange
fault (patch regenerated for the new line) still gives 4 failures.
The CI run of 2026-12-25 14:16 UTC (bench `flow`, own row `logic_power`) gave the same
2.5438 uW, setup 97.904 ns, hold 0.1485 ns, 0 violations.

With the zero trim (29 more flip-flops: accumulator 12, trim register 12, conversion counter
3, two flags) behind the kit's clock gate `sky130_fd_sc_hd__dlclkp_1`, which opens only on
the edges that change them (about 10 a calibration), and the trim's arithmetic as
combinational logic (about 1000 cells, whose inputs change once a conversion): `make flow`
(2026-12-25 18:50 UTC, 63 flip-flops, 1218 cells after synthesis) gave 2.7385 uW at tt
converting 0.75 V back to back with cal low: sequential 1.47 uW, clock tree 1.12 uW,
combinational 0.15 uW, leakage 6 nW. The 0.19 uW over 2.54 is the gate's own clocked latch
and the tree's extra branch (CTS builds the gate's input and the 34 flip-flops as two nets);
the 29 gated flip-flops draw no clock power. Setup slack 97.87 ns, hold 0.1047 ns, 0
violations. Had they been clocked, R28's arithmetic (about 50 nW each) gives 2.54 + 1.45 uW.
