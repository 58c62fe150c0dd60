# trim_000 at ss_cold: 98.975 % against 99 %, a fixed-seed draw at the row's edge

Seen: the CI run on a clean clone of eda7c00 (2026-12-26 01:56 UTC, every analog cell drawn and
extracted) missed the own row trim_000 at ss_cold: 98.975 % of the model's 4000 draws (numpy
seed 1) read |code_trim - 0| <= 1 at 0 V, against 99 %. The release of 2026-12-25, with the
leaves as schematics, read 99.25 % there (its README: "the thinnest margin").

What the failures are: at 0 V the trimmed codes of the 4000 parts are 0 (2980 parts), 1 (979)
and 2 (41); none is negative (the code clamps at 0). The 41 have ordinary offsets (op-amp -3 to
+2 mV, comparator -1 to +2.5 mV): they are the tail of the conversion's noise (decision noise
0.336 LSB rms at ss_cold, an estimate from .noise) on a positive bias at 0 V. The bias is the
input path's IR drop, which the calibration does not see: a 0 V input integrates through the
10 kOhm source and the IN channel (about 42 nA at RC 922 us, 0.6 mV, 0.5 count), the test mode
through the GND channel alone (about 0.15 count).

Whether the drawn cells made it worse: no. The same 4000-part draw over eight seeds
(model/rapdual_model.py trim_draws with each run's model_params.npz and spreads, seeds 1..8,
scratch runs of 2026-12-26):

| ss_cold | seeds 1..8 (%) | mean |
|---|---|---|
| release, leaves as schematics (model bench re-run on a checkout of dc022b3) | 99.25 99.05 99.10 99.15 99.20 99.10 99.30 98.875 | 99.13 |
| every cell drawn (the CI run above) | 98.975 99.00 99.375 99.325 99.275 99.25 99.175 99.175 | 99.19 |

A 4000-part share near 99 % has a sampling spread of 0.16 % (one sigma); the design sits
0.1 to 0.2 % above the row, and which side of it the fixed seed lands on moves with any small
change of the parameters (here RC 915 -> 922 us, out - vg's model and the switches' charges).
trim_025 at ss_cold reads 99.025 % in the same run (mean over the eight seeds 99.15 %).

Left as it is: the row, its draw count and its seed are kept, and the miss is on the pending
list with these figures. What would give the row a margin is a design change, not a draw: a
test-mode path that sees the input path's drop (for example the GND channel through a
resistance of about half the largest source impedance), or a longer calibration (16
conversions: the trim's own noise falls by 1/sqrt(2), about 3 % of the total at 0 V).
