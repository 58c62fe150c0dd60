# Comparator: 1.81 uA at ff_hot against the 1.5 uA budget

Seen: cmp_tran at ff_hot drew 1.81 uA (ff_hot_low 1.69 uA), from a deck with a 50 ns
largest step. The same comparator in the reworked bench (0.05 ns step) drew 1.77 uA.

Cause, two parts:
- The preamp tail was 4 x ib: 1.43 uA at ff_hot, with the PTAT bias over a low poly
  resistor at 105 C.
- The logic and switch PMOS were 0.84/0.15 and 0.42/0.15. At ff and 105 C an off
  pfet_01v8 0.84/0.15 leaks 66 nA (0.42/0.15: 7.4 nA; 0.84/0.25: 13 pA; 0.84/0.35: 0.65 pA,
  an operating-point run of single devices). With five gates holding a high input at any
  time, the gates leaked ~0.3 uA: a first cut at 2 x ib drew 1.14 uA at ff_hot, of which
  0.71 uA was the tail (device currents read from the transient).

Tried:
- tail 2 x ib, loads 12 x 100 um of res_high_po a side, L = 0.15 PMOS: 1.14 uA at ff_hot,
  but 316 uV rms of noise (see the noise note).
- every logic and switch PMOS at L = 0.35: the leakage is gone (dynamic current left:
  ~0.1 uA at tt with an answer that flips every clock).
- tail 3 x ib (the noise note says why not 2), the larger latch units of the offset fix.

Fix: tail 3 x ib, PMOS at L >= 0.35. cmp_tran (bias cell at R = 282 kOhm): 1.205 uA at
ff_hot, 1.158 ff_hot_low, 0.896 tt, 0.834 sf_cold, 0.671 ss_cold. A 0.02 ns step gave the
same figure as 0.05 ns at ff_hot (1.2655 against 1.2651 uA at the earlier bias), so the
StrongARM does not sit balanced in the bench.
