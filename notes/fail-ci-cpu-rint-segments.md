# CI: 182 CPU-minutes against 160 with rint drawn as 41 segments

Seen: `.ci/run` in the working copy (2026-12-26, 00:54 to 01:26 UTC, every analog cell drawn and
extracted, the leaf and macro configurations added) exited 0 (SIGNOFF PASS for core, the four
leaves and the macro; SIGNOFF OPEN for the converter on its one pending row) but printed
10918 s of CPU (user + sys), 182.0 minutes, against the 160-minute limit (134.5 on
2026-12-25).

Cause: rint's segment count. Each res_xhigh_po segment is one behavioural body in ngspice (the
kit's voltage-dependent resistor), evaluated at every time step of a conversion. rint had gone
from 20 segments of 135.6 um to 41 of 66.18 um, so that its two ends would leave opposite ends
of the serpentine and fit the macro's gap (notes/layout-rint.md). One convert run at 0.75 V
(`signoff sim signoff/rapdual.toml convert --at vin=0.75 --at tm=0`, user CPU): 137 s (tt) and
137 s (ss_cold) on the release of 2026-12-25; 184 s and 190 s with the 41-segment rint as a
schematic and every other change in; 123 s (tt) with the 20-segment schematic put back in the
same copy; 194 s and 203 s with every cell extracted. About 3 s a segment and run, over the 26
conversions of a sign-off run (21 convert runs, one in each of the model bench's 5 corners).

Fix: rint drawn as 21 devices in the same footprint: one straight leg and 20 U-shaped segments
(the generator's snake of two legs and a bend), 43 legs at 0.83 um pitch as before, a and b
still at opposite ends. One convert run: 131 s at tt, 132 s at ss_cold, every cell extracted.
The U's first left a 0.08 um notch in the resistor implant beside every bend (URPM is drawn
round each generated cell and its gaps closed within the cell only: urpm.1a, urpm.2); the legs
are flattened into rint so that the implant is drawn round the whole array. No row, sample
count or corner was cut.
