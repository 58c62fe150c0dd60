# Comparator bench: a right decision counted wrong from the start state (sf_cold)

Seen: cmp_tran at sf_cold counted one wrong decision with a "delay" of 2001 ns; every
decision was right (the delays of the others 1.2..1.9 ns).

Cause: the clock started low, so the StrongARM evaluated from t = 0 with the first input
(+1 mV) and set out = 1 before the first falling edge, over the .ic on the SR latch (out
was 1.7 V at 10 ns in the old deck at sf_cold). The first judged decision (+1 mV, expected
rise) then found no rise until two clocks later. The bench judged from a start state that
did not hold.

Fix (bench only): the clock starts high (StrongARM precharged) with out = 0 given to the
SR latch; decision 0 (vcm - 10 mV) is a preliminary one, not judged, that sets out = 0
whatever the start; decisions 1..12 flip the answer each time, so each judged decision is a
transition that the comparator's own earlier decision set up. A judged decision is wrong
when out is wrong at the sample (just before the next rising edge), when out does not cross
vdd/2 within its clock, or when |o1 - o2| < 0.8 vdd at the sample (an unresolved latch);
the delay is timed from each judged falling edge (the source's mid-edge) and a decision with
no crossing counts 1000 ns. The clock comes through 1 kOhm with 3 ns edges; the swing ends
are 1.05 V and 1.52 V; the step is 0.05 ns (no numerically balanced latch), and every meas
is checked. The old comparator in the new bench at sf_cold: 0 errors, 1.59 ns. With inp and
inn swapped the bench gives 12 errors.
