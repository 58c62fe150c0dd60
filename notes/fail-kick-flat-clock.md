# Filter: kick bench stopped on a flat clock

Seen: cmp_kick's second run (the same run-down with the clock held high, the reference without
kickback) stopped at ss_cold and at ff_hot with "Timestep too small; time = 8.5e-06, trouble
with node vvcm#branch" (2 ns maximum step, gear, trtol = 1, extracted core, 2026-12-25). The
clocked run before it had finished (trip at 17.5 us at ss_cold).

Cause: the clock was held high by altering its pulse to equal levels but keeping its 1 us
period and 3 ns edges, so ngspice still set breakpoints at every edge of a wave that no longer
moved, and at one of them the step collapsed.

Fix: the held clock is the same pulse with equal levels and a 200 us period (no edge inside
the 24 us run). Both runs then finish at every corner, about 35 s a corner; the figures are in
note "The comparator's input filter (cmpfilt)".
