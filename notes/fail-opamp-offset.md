# Op-amp: offset 6.66 mV against the converter's 5.5 mV (first cut)

Seen: opamp_offset at tt, 100 seeds: sigma 2.13 mV, |mean| + 3 sigma 6.66 mV. It met the
7 mV row but not the 5.5 mV that keeps PRE_RD under its timeout at RC 915 us.

Cause: the mirror carried I1 + I9 = 0.5 uA a side at gm/Id 17, so gm3/gm1 = 1.33, and the
kit's pfet_01v8 mismatch is 5.86 mV*um over sqrt(WL) (nfet_01v8: 3.36 mV*um), not one
5 mV*um for both. Shares from dVos/dVgs of each device (an operating-point run at tt) times
the kit's sigma(Vt): mirror 81 %, pair 15 %, buffer sinks 4 % (predicted sigma 1.94 mV).
The first cut's note had pair 33 %, mirror 59 % from one fitted coefficient.

Tried:
- mirror four times the area at the same L (4 x 16/2.5 a side), pair 4/10: sigma 1.68 mV,
  5.26 mV (mirror 59 %, pair 28 %, sinks 13 %): the mirror's gm is still twice the pair's.
- the pair at four units of 2/10 a side (WL 80): predicted sigma 1.09 mV, but pm 59 deg and
  up to 2 dB of peaking (gm1 up, tail capacitance up).
- I9 doubled to move the buffer's zero onto p3: pm fell to 53 deg at sf_cold (with Cc much
  larger than CL the two non-dominant poles give a real pole near 1/(1/p2 + 1/p3), below
  3 MHz).

Fix: PMOS sources (two 4/20 in series) feed the buffers' 0.25 uA into o1 and d1, so the
mirror carries I1 only; sinks and sources are long stacks (two 1.1/20, two 4/20); pair at
two 2.4/12 a side; Cc 1.13 pF (23.6 um). opamp_offset at tt, 100 seeds: mean -0.13 mV, sigma 1.10 mV,
|mean| + 3 sigma 3.41 mV (sigma 1.10 mV at ss_cold, 1.13 mV at sf_cold). Shares: mirror 54 %,
pair 34 %, sinks 7 %, sources 5 % (predicted sigma 1.14 mV).
