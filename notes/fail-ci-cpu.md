# CI: 173.7 CPU-minutes against 160 after the silicon-accuracy rows

Seen: `.ci/run` on a clean clone of 16d0f1f (2026-12-25 19:57 UTC) passed, SIGNOFF OPEN on the
pending RC row only, but printed 10425 s of CPU (user + sys), 173.7 minutes, against the
160-minute limit.

Cause: the model bench grew from about 3.4 to 5.1..6.3 CPU-minutes a corner (100 op-amp and 30
comparator mismatch decks for the offsets' spreads, the decision-noise decks, a longer
comparator trip deck), and the planted fault rstsw_floating_mid, judged on model_inl, reran the
whole model bench at all five corners: about 30 CPU-minutes for one fault. The comparator's
offset rows at ss_cold and ff_hot (60 more transients of ~10 s) and the conversion at 1.3 V
added the rest.

Fix: the fault is judged on the short bench that sees it first, rstsw_leak (the open reset
switch's leakage into vg): with TG3 left out it reads 2152 pA at ff_hot_low against 25 pA
(`signoff sim signoff/rapdual.toml rstsw_leak --corner ff_hot_low` on a patched copy, and the
sign-off's fault check). The fault still moves the model's INL (1.98 LSB at ff_hot_low in the
CI run of 2026-12-25 14:16 UTC); that is no longer what CI checks. No row, sample count or
corner was cut. The next CI run (21:11 UTC, clean clone of c4282b1) took 134.5 CPU-minutes.
