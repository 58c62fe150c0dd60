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
