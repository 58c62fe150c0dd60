# Model: finished conversions kept integrating (ff_hot)

Seen: the model bench at ff_hot (`signoff sim signoff/rapdual.toml model --corner ff_hot`,
2026-12-25) exited 1 with "model: out reached 1.1224..1.7500 V, outside the leakage table's
0.900..1.750 V", and gave no figure for the three model rows. tt, ss_cold, sf_cold and
ff_hot_low ran through.

Cause: the model converts the whole sweep as one array, clock by clock, until the last input
is done. An input whose run-down had ended (DONE: code taken) was still stepped on the GND
channel for every later clock. Near full scale (N2 about 17) that is up to 300 clocks at
vcm/RC = 3.0 V/ms at RC 375 us: out ran past the op-amp's swing (1.82 V at 1.9 V) and out of
the leakage table. Its code was already taken, so no figure was wrong at the other corners;
at ff_hot the table check stopped the run. On the circuit, DONE closes the reset switch.

Fix: `Integrator.step` holds vx of the inputs whose conversion has ended, and the table check
looks only at those still converting. The same ff_hot run then gave inl_lsb = 0.0112,
dnl_lsb = 0.00019, vs_transistors_lsb = 0 (154 s).
