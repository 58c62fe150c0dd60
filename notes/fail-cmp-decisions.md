# Comparator: wrong decisions in cmp_tran (four causes, one after the other)

1. Preamp stuck at the bottom. The first loads (PMOS, gate on vss, W/L = 0.42/40 as two
   series L = 20 devices; the kit's longest bin is L = 20) dropped 1.4 V at 0.25 uA: both
   preamp outputs sat at the tail (0.4 V), the pair in triode, no gain. Fix: one device
   per load, about 0.7 MOhm, outputs 0.2 V below vdd, gain ~5 (the plan asked ~10).
2. State-dependent load (suspected, not shown). The NAND SR latch loaded o1/o2 directly, so
   each StrongARM output saw a load that depended on the latch's previous state. An inverter
   on each of o1 and o2, with a NOR SR latch on the inverted outputs (the same function),
   went in; the wrong decisions stayed, and cause 4 below turned out to be theirs. The
   buffers were kept for the symmetric load.
3. Kit model stop. pfet_01v8 at W/L = 0.42/20 stops ngspice at ss ("Pclm is not positive",
   BSIM4 parameter check): the ss_cold run gave no figures. Fix: W = 0.5.
4. Simulator accuracy. With the trapezoidal rule at a 1 ns step, and with gear at its
   default truncation bound (trtol = 7) at ss_cold, the sub-ns regeneration was integrated
   wrongly and +-1..10 mV inputs were decided inverted; the same circuit with a 0.05 ns
   trapezoidal step decided right. Fix (bench, not circuit): option method=gear trtol=1 in
   every deck that clocks the comparator (cmp_tran: 0 errors of 12 at tt, ss_cold, ff_hot;
   delay 1.8 / 2.9 / 1.4 ns; supply 0.58 / 0.54 / 0.88 uA).
5. Offset. With Ms1/Ms2 at 1/0.5 and a preamp gain of ~5, cmp_offset (30 samples, tt) gave
   sigma = 4.7 mV, and 11 samples tripped outside +-12 mV. Fix: preamp tail 1 uA (gain ~10),
   Ms1/Ms2 4/0.5, cross-coupled pairs 2/0.5: |mean| + 3 sigma = 2.6 mV.
6. Loads starved at ss_cold. At 0.5 uA a side the PMOS triode loads (0.5/20) could not carry
   the pair's current at ss_cold (|Vt| ~ 1.2 V at 1.7 V): both preamp outputs sat at the tail
   (0.1 V). Fix: res_xhigh_po loads of 0.8 MOhm, whose drop does not hang on the PMOS |Vt|.
7. Loads lost their temperature coefficient. The res_xhigh_po loads of cause 6 are a
   behavioural body in ngspice: the kit's coefficient (+18 % at -40 C, -17 % at 105 C) is
   dropped, and LVS of the drawn core refuses a behavioural element that would restore it.
   Fix: res_high_po loads (8 x 100 um a side), the bias resistor's kind, so the gain is a
   ratio of like resistors: 7.01..7.39 over the five corners. Its noise, offset and
   settling are in the note on noise and offset after the move to res_high_po loads.
