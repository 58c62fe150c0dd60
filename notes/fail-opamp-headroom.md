# Op-amp: input pair in triode (first sizing)

Seen: operating point at tt of the first sizing (mirror and M6 at W/L = 5/9, 0.75 uA):
Vsg3 = 1.22 V, so d1 = o1 = 0.58 V while the tail sat at 0.54 V: the input pair had
Vds = 0.04 V (triode) already at tt. The offset row read -7.8 mV (mean -2.3 mV).

Cause: pfet_01v8's |Vt| is about 1.0 V at tt and grows with L (W/L = 5/9: 1.32 V at
ss_cold, 0.75 uA; 40/1: 1.06 V; 80/0.5: 0.97 V), and the pair's tail is vcm - Vgs1
(0.54 V tt, 0.47 V ss_cold). The architecture's "gm/Id <= 8" for the mirror costs the
overdrive the pair needs.

Fix: mirror and M6 at W/L = 16/2.5 (WL = 40 um^2, gm/Id 17..22), I9 cut to 0.25 uA so the
mirror carries 0.5 uA. Pair Vds: 0.24 V at tt, 0.08 V at ss_cold (weak inversion there
needs ~0.08 V). The mirror's higher gm/Id is paid in offset: 6.66 mV of the 7 mV row.

## Second failure: the pair in triode at the kit's sf corner (1.7 V, -40 C)

Seen: opamp_ol at sf_cold on the sizing above: tail 0.499 V, o1 0.524 V, pair Vds 0.025 V;
opamp_ac gain 55.9 dB (row 66), gain over the swing 47.5 dB, no swing at all.

Cause: sf has fast NMOS and slow PMOS. The tail (vcm - Vgs1) sits highest while
o1 = vdd - Vsg6 sits lowest (Vsg of 16/2.5 at 0.5 uA: 1.18 V there against 1.02 V at tt).
o1 is set by M6 alone; the mirror only sets d1, so M6 and the pair are the levers.

Tried (opamp_ol and opamp_ac, scratch copies of the benches, then the signoff runs):
- pair 4/10 (two 2/10 a side), mirror and M6 four times wider (4 x 16/2.5), C1 dropped:
  pair Vds 0.160 V at sf_cold, gain 89.6 dB, pm 69.3..82.8 deg, no peaking; offset 5.26 mV
  (|mean| + 3 sigma, 100 seeds): the mirror still carried I1 + I9 (59 % of the variance).
- the same with the pair at 8/10 a side: Vds 0.135 V, but pm 57.4 deg and 1.8 dB of
  peaking at sf_cold (larger gm1 and tail capacitance).
- M6 and the mirror at half the current density (M6 8 x 16/2.5): Vds 0.168 V, pm 41.8 deg at
  sf_cold (M6's gate doubles the capacitance at o1).

Fix: pair at W/L = 0.4 (two 2.4/12 a side: tail 0.43 V at sf_cold), M6 = four 16/2.5 at
0.5 uA and the mirror at the same density (two 16/2.5 a side at 0.25 uA, the buffers' current
now from PMOS sources). opamp_ol: pair Vds 0.160 V at sf_cold (row 0.10), 0.228 V ss_cold,
0.422 V tt; gain over 1.05..1.52 V >= 82.3 dB at every corner; opamp_ac gain 92.8 dB at sf_cold.
