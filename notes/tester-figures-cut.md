# Tester: the test-mode count was lost from signoff sim's summary line

Seen: the first cut of `tester/run_tester.py` read each conversion's figures from the line
that `signoff sim` prints, `convert tt tm=1.0 vin=0.5: tdone=..., count=288 and 6 more`
(a test-mode conversion at tt, 2026-12-25). That line stops after about twenty figures and
ends with "and N more". Once benches/convert.sp printed its code bits, count bits and flags
as measures before the result lines, the line was cut before `overrange`, `pre_rd` and
`conv_us`, and a future line or two more would lose `count` itself. The tester would then
have failed every step with "not printed" (it never passed silently: a missing figure is a
failure), and its report would have lacked the figures it lists.

Cause: the summary line is for reading at a terminal, not a full record. The full record is
the run's own log, `<out>/spec/convert/<where>/run.log`, where ngspice's `print` writes each
figure as `name = value`.

Fix: the tester reads the figures from the one run.log under its own `--out` folder (and
fails if there is not exactly one), after emptying that folder before the run so that no
earlier run's log can be read. `tester/make_windows.py` reads the same logs. Checked on the
test-mode conversion above: count 288, overrange 0, pre_rd 58 read from run.log, where the
summary line had stopped at count.

Also seen while running the corner results: a conversion control change (deck, wrapper and
Icarus binary swapped together) landed while a `signoff sim` over several corners was running.
The runs it started after the swap still wrote the old deck into their run.sp (no `tm`),
while build/rapdual_cosim was already the new binary with wider vectors. That batch was
stopped before those runs ended and rerun whole; the tester
runs one `signoff sim` per conversion, so each of its conversions reads the deck and the
binary of one moment.

The same cut line broke `make convert`, which took ` n2=` from it and printed "convert: no
code" once count was printed (seen on a tt conversion at 0.25 V, 2026-12-25). It also read
the first run.log of a `signoff sim` that had run the test_mode_count row's point (tm = 1)
beside the asked one, and printed that point's code 0. Fix: `make convert` passes
`--at tm=0`, empties build/convert first, and reads code and N2 from the one run.log there
(checked: `make convert VIN=0.25` after the fix, 2026-12-25 15:15 UTC, printed
"vin = 0.25 V: code = 64, N2 = 224"; before it, the same command printed code 0, N2 288).
