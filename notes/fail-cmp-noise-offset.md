# Comparator: noise and offset after the move to res_high_po loads

The preamp loads moved from res_xhigh_po (whose temperature coefficient ngspice drops, and
which LVS would not let a behavioural patch restore) to res_high_po, the bias resistor's
kind, so the gain is a ratio of like resistors (7.0..7.4 over the five corners).

Seen, first cut (tail 2 x ib, 12 x 100 um a side, pair 2 x 5/4 a side, no added capacitor):
all cmp_tran rows met, offset |mean| + 3 sigma 3.68 mV, but the input-referred noise was
316 uV rms at tt (.noise of the preamp, clk high, output over 1 kHz..10 GHz / gain), against
0.2 mV.

Cause: the preamp's output noise is kT/C-like and its pole sat at 6.5 MHz (tau 24.5 ns):
v^2 ~ 2q(n*Vt)^2/(C*Vdrop) for the pair, tau = C*Vdrop/I, so v^2*tau ~ 2q(n*Vt)^2/I. The
gain was 7.19, not ~9: the pair at W/L 2.5 was in moderate inversion (gm/I = 1/(43 mV)).
res_high_po makes thermal noise in ngspice (100 kOhm gave 4kTR).

Tried:
1. Tail 3 x ib, 8 x 100 um a side, pair 2 x 14/1.4 a side, Cx 60 fF a side: 139 uV, all
   cmp_tran rows met, but offset sigma 1.38 mV (4.30 mV |mean| + 3 sigma). Shares from
   runs with one unit's gate shifted, times the kit's sigma a unit: pair 0.72 mV, Ms1/Ms2
   (2 x 2/0.5) 0.62 mV, Ms3/Ms4 (2 x 1/0.5) 0.75 mV. Splitting the latch into units for
   the common-centroid draw had cost: in this kit 1/0.5 matches at 7.5 mV, 2/0.5 at 4.4 mV,
   4/0.5 at 2.4 mV (single devices, 100 seeds), worse than their area says.
2. Pair 2 x 20/2, Ms1/Ms2 2 x 4/0.5, Ms3/Ms4 2 x 2/0.5, Cx still 60 fF: the +-1 mV decision
   450 ns after a 1.52 V decision kept only 31 % of its settled preamp signal at ss_cold
   (-2.29 mV against -7.27 mV at the latch): the larger gates add to the output
   capacitance (tau ~73 ns) and kick xa/xb at precharge by an amount that follows the last
   decision.
3. Gain 9.4 (10 x 100 um a side, Ms1/Ms2 2 x 4/0.5) at Cx 40 fF: 130 uV, but the same
   decision kept 28 % at ss_cold (46 % with Ms1/Ms2 at 2 x 2/0.5).

Fix: tail 3 x ib, 8 x 100 um a side, pair 2 x 20/2, Ms1/Ms2 2 x 4/0.5, Ms3/Ms4 2 x 2/0.5,
Ms5/Ms6 2 x 1/0.5, Cx 4.74 x 4.74 um (48 fF) a side. At the bias cell's R = 282 kOhm: noise
147 uV at tt (175 at ff_hot; ~160 / ~185 uV with the StrongARM's hand estimate), tau 60 ns
(73 ns ss_cold), the decision after 1.52 V keeps 72 % at ss_cold, cmp_offset sigma 0.87 mV,
|mean| + 3 sigma 2.70 mV. Loads 8 x 106 um would restore the gain that the bias change took
(7.65) for 3 % less noise, but keep only 60 % after 1.52 V: not taken.
