# opamp: the integrator's op-amp

The derivations behind `netlist/opamp.spice`, whose devices carry the short reasons for their sizes.

opamp: the integrator's two-stage op-amp.

NMOS input pair, PMOS mirror, PMOS second stage, NMOS sink; current-buffer compensation
after "Design Procedure for Two-Stage CMOS Operational Amplifiers Employing Current Buffer"
(Mahattanakul): Cc from out to the source s9 of the common-gate NMOS M9, whose drain is
the first-stage output o1. The same buffer (M9b, no Cc) sits on the mirror's diode node d1.

The buffers' bias current I9 comes from PMOS sources Mp/Mpb into o1 and d1 and leaves
through the sinks M10a/M10b, so the mirror carries only the pair's 0.25 uA a side (the
first cut ran I1 + I9 through it, and its gm was 81 % of the offset variance). Sources
and sinks are long stacks at low gm/Id. A difference between Ip and I10 that is the same
on both sides only moves the mirror's current and leaves no offset (Ip within 1.1 % of
I10 at every corner).

Headroom: the pair's Vds is o1 - tail = (vdd - Vsg6) - (vcm - Vgs1). M6 and the mirror run
at one current density, 0.25 uA per 32 um at L = 2.5 (Vsg6 = Vsg3, so o1 = d1: systematic
offset under 0.02 mV at every corner); the pair at W/L = 0.4 lowers the tail.
Operating point (opamp_ol): o1 - tail = 0.42 V tt, 0.23 V ss_cold, 0.16 V sf_cold.

Compensation (the paper's Section III): wu = gm1/Cc with gm1 = 4.9 uS (tt, ib 0.259 uA), Cc = 1.13 pF;
p3 = gm6/C1 with C1 = M6's own gate (Cgg6 0.51 pF at tt, gm6 9.1 uS, ib 0.259 uA), so no explicit C1.
What limits the phase margin is that pole, the mirror's pole gm3/C(d1) (both set by the
mirror's current density, the headroom's lever) and the pair's tail capacitance, which
at high frequency turns the pair's whole signal into the mirror's path: the pair's area
is held at 58 um^2 a side (2 x 2.8/14 a side: pm 69.4 deg at sf_cold, 0.47 dB of
peaking at ff_hot_low).
opamp_ac (schematic, ib 0.244 uA at tt): pm 69.6 deg (sf_cold) .. 83.6 deg (ss_cold); ugf
0.63 MHz (ss_cold) .. 1.00 MHz (ff_hot); no peaking; gain >= 92.9 dB. With drawn junction
areas (W x 0.29 um) on every device, pm falls by about 1.2 deg.

Current (op-amp pin, out at vcm): tail 0.5 + buffers 2 x 0.25 + second stage 0.5 + the
sources' diode branch 0.25, at ib = 0.25 uA; opamp_ol: 1.70 uA at tt, 2.34 uA at ff_hot (budget 4 uA).

Offset: opamp_offset, 100 seeds at tt: sigma 1.09 mV, |mean| + 3 sigma 3.39 mV (ib 0.244 uA;
at ib 0.259 uA: 3.41 mV at tt, sigma 1.10 mV at ss_cold, 1.13 mV at sf_cold). Group shares below: dVos/dVgs
of each device from an operating-point run at tt, times the kit's sigma(Vt) for its W
and L (nfet 3.36 mV*um, pfet 5.86 mV*um, over sqrt(WL)); they add up to 1.14 mV.

Unit NMOS current source: two 1.1/20 in series (L = 40 in effect), a copy of the ib diode.
nfet_01v8 / pfet_01v8 only.
