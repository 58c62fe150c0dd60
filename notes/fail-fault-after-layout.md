# The planted start-up fault went stale when the core was drawn

Seen: the first CI run with the drawn core (2026-12-25, 09:26..09:39 UTC, clean clone) ended
SIGNOFF FAIL on `faults`: no_bias_startup was not caught. Its runs stopped at the bench's
`.nodeset v(xon.xbias_nr)`: a syntax error.

Cause: two things. The fault's patch removed the start-up from the bias *schematic*, but once
`core` has its layout key every bench that includes core simulates the drawn core, which still
had its start-up; and under a fault, signoff extracts without the schematic's net names, so
only nets named in the top cell can be probed, and the bias's nr was not.

Fix: the fault is now a layout slip, the via1 that joins the start-up device Ms1's drain to
the ng track left out of layout/core.tcl (tests/faults/no_bias_startup.patch, rebuilt with
`make build/core.gds`); nr is labelled in core's top cell as a probe point. `signoff run
signoff/rapdual.toml --only faults`: caught (iref_ratio 1.1e-6 .. 4.5e-4 at ss_cold, sf_cold
and tt). At ff_hot and ff_hot_low the bias starts without its start-up device (ratio 1.000):
at 105 C leakage is enough to start it.
