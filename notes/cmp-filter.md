# The comparator's input filter (cmpfilt)

A first-order RC between the integrator's output `out` and the comparator's input `outf`
(`netlist/cmpfilt.spice`, `xflt out outf vss cmpfilt` in `netlist/core.spice`; the comparator's
inp on `outf`). It cuts the op-amp's wideband output noise seen at the two comparator trips
(design review R17, R29). All figures below are from runs of 2026-12-25 on the extracted core
(Magic, capacitance only) unless marked schematic.

## Sizing

- R: 28 segments of res_high_po_0p35, l = 26 um, body to vss (0.752 MOhm at tt). res_high_po
  keeps its temperature coefficient in ngspice and makes thermal noise (flt_noise_ratio 0.998
  to 0.999 at the five corners).
- C: one cap_mim_m3_1 30 x 30 um (1.82 pF at tt, the generator's largest unit), top plate
  (metal4) on outf, bottom plate (metal3) on vss: the grounded plate lies between outf, a node
  of about 1 MOhm, and the resistor, the substrate and any wiring below it.
- The effective C is the MIM plus about 0.37 pF: the resistor's own sub-terminal capacitance,
  the preamp's gates and the drawn wiring of outf (96 fF, of which 85 fF to vss, 3.5 fF to
  vcm, 3.0 fF to the comparator's xa, 0.3 fF to xb; to the comparator's logic nets 0.04 fF in
  all, to clk and clkb none).

bench cmp_noise (core extracted):

| corner | R MOhm | C pF | tau us | comparator's own noise uV | preamp gain | flt_noise_ratio |
|---|---|---|---|---|---|---|
| tt | 0.752 | 2.19 | 1.65 | 131.6 | 7.24 | 0.9989 |
| ss_cold | 0.805 | 2.42 | 1.95 | 111.4 | 7.01 | 0.9986 |
| ff_hot | 0.694 | 1.98 | 1.37 | 154.0 | 7.39 | 0.9991 |
| sf_cold | 0.624 | 1.99 | 1.24 | 121.5 | 7.04 | 0.9980 |
| ff_hot_low | 0.694 | 1.98 | 1.37 | 154.6 | 7.28 | 0.9990 |

The comparator's noise is an estimate from .noise of its preamp (clock held high), its own
part separated from what arrives on outf (method in the deck's header); the StrongARM's
regeneration noise is not in it (the comparator netlist's hand estimate: 40..62 uV at the
input at tt, in quadrature). With a 1 F capacitor on outf (a scratch copy of the deck, ss_cold)
the raw preamp noise over the gain read 112.2 uV against the deck's 111.4 uV: the subtraction
holds. cmp_tran's .noise of the comparator cut alone read 119 uV at ss_cold; its input sits
10 mV off balance (gain 6.85 there against 7.01 here), which accounts for part of the gap.

Noise on outf during a conversion: a scratch copy of the model bench's noise deck (core +
cint + rint + inmux on GND, current into vg) read at outf, above 10 kHz: 74.9 uV tt, 61.4
ss_cold, 91.7 ff_hot, 71.2 sf_cold, 91.8 ff_hot_low (out itself, without the filter: 304,
252, 371 uV at tt, ss_cold, ff_hot). The decision noise, sqrt(2)*sqrt(v_outf^2 + v_cmp^2)/s
with one count s = (vrefp - vcm)*1 us/RC:

| corner | s mV | sigma, measured comparator | sigma, comparator at 130 uV |
|---|---|---|---|
| tt | 0.838 | 0.256 | 0.253 |
| ss_cold | 0.547 | 0.329 | 0.372 |
| ff_hot | 1.334 | 0.190 | 0.169 |
| sf_cold | 0.954 | 0.209 | 0.220 |
| ff_hot_low | 1.334 | 0.191 | 0.169 |

These are my estimates for the choice of R; the row itself is the model bench's.

Why 0.75 MOhm and not the plan's 1 MOhm with 2.5 pF: at ss_cold the filtered out-noise
falls only as 1/sqrt(tau) (66 uV at 1 us, 46 at 2 us, 41 at 2.5 us) and the comparator's
share dominates, while every us of tau is a clock of PRE_RD against the fixed timeout. A first
cut with 36 segments (0.97 MOhm, tau 2.51 us at ss_cold, extracted) gave 0.365 LSB at the
130 uV budget; 28 segments give 0.372 for 0.56 clock less. 1 MOhm with 2.5 pF (tau about
3.1 us at ss_cold) would give about 0.36 for one clock more than now.

## PRE_RD and the conversion (bench convert, core extracted)

| run | code | N2 | PRE_RD | conversion us | out_peak V | power uW |
|---|---|---|---|---|---|---|
| ss_cold, vin 0, before the filter | 0 | 288 | 58 | 502.0 | 1.2855 | 4.565 |
| ss_cold, vin 0, with the filter | 0 | 288 | 60 | 504.0 | 1.2825 | 4.565 |
| tt, vin 0.75, with the filter | 192 | 96 | 59 | 311.0 | 1.2037 | 6.585 |

(`signoff sim signoff/rapdual.toml convert --corner C --at vin=V --at tm=0 --samples 0`.)
PRE_RD grows by tau (1.95 us at ss_cold: two clocks here, the trip falling on the next clock);
N2 and the codes are unchanged. pre_rd_mismatch (8 samples, ss_cold) was not run here.

Other rows touched by the change, rerun at one corner each: cmp_tran (the comparator cell
alone, unchanged) 0 errors, 2.12 ns, 0.896 uA at tt and 0 errors, 3.19 ns, 0.672 uA at
ss_cold; opamp_ac: pm 81.6 deg, ugf 653 kHz at tt (76.5 deg, 749 kHz before), 73.6 deg and
0.010 dB of peaking at sf_cold (66.3 deg before): the comparator's gates no longer load out
directly; bias_startup tt: 1.

## Kickback on outf (bench cmp_kick, core + cint + rint, run-down at the corner's slope)

The same run-down twice, clocked as in convert and with the clock held high (no decision);
their difference d(t) on outf is the kick. At the deciding edge of the trip:

| corner | eval kick uV | precharge kick uV | d at the trip's edge uV | one and two decisions before | after the trip | lag us |
|---|---|---|---|---|---|---|
| tt | -1018 | +1122 | -49 | -45, -51 | -42 | 1.649 |
| ss_cold | -823 | +927 | -37 | -33, -39 | -31 | 1.949 |
| ff_hot | -1223 | +1307 | -68 | -66, -70 | -57 | 1.371 |
| sf_cold | -962 | +1018 | -59 | -52, -55 | -55 | 1.240 |
| ff_hot_low | -1034 | +1096 | -52 | -50, -54 | -52 | 1.370 |

The StrongARM kicks outf by about -1 mV as it evaluates (after the decision is taken) and
undoes it at precharge; with tau of 1.2..2 us the two nearly cancel by the next deciding
edge, which sees 31..70 uV (0.04..0.07 count), the same within about 6 uV from decision to
decision. That shifts the trip like an offset, the same at PRE_RD's and RUN_DOWN's trips
(both after a run of cmp = 1 decisions at the same slope), so it cancels. Without the filter
the model bench read about -1.5 mV of kick on out at the decision (note "Model: PRE_RD two
clocks short of the transistors"). The lag read on the transient ramp equals cmp_noise's
tau to 0.2 %. A reference run with the step held to 0.05 ns (tt, 2026-12-25, 17 min of one core) gave
the same figures as the bench's 2 ns maximum step but for the decision after the trip (-52
against -42 uV); the bench keeps 2 ns (about 35 s a corner).

## Layout

Cell `cmpfilt` in `layout/core.tcl`, placed at (77.5, 46.0) in core between the comparator's
input pins and the op-amp, which moves 18 um right (xo 96): the resistor's 28 bars in one
substrate ring (24.0 x 31.5 um, metal1 on its left side), neighbours strapped on metal1 at
alternate ends, a and b leaving the bottom ends of the outer bars on metal2 at y 32.0; the MIM
(31.9 x 30.4 um of metal3) over it. b reaches the top plate through a metal3 island 1.9 um left
of the cap (capm.11 asks 1.34) and a metal4 strap; the bottom plate reaches the ring through a
metal3 tab, via2, via1 and metal1, and the ring joins the comparator's latch ring (x 60.7).
Core straps: out from the op-amp's pin (metal2 at y 36.7, metal1 down at x 94.0, metal2 in at
y 32.0); outf down the comparator's inp metal2 to y 32.0, labelled `outf` in core. The core is
188.2 x 81.9 um, core.area_um2 = 15416 (13942 before).

`signoff run signoff/core.toml -j 1` (2026-12-25): SIGNOFF PASS: DRC clean (KLayout deck and
Magic), LVS match, pex, core_supply 2.69..5.01 uA against 8, no_cc_via caught by LVS. Both
layout fault patches were regenerated (one line further down now, no other change);
no_bias_startup on a patched copy: bias_startup tt iref_ratio 0.0004 / 0.0003 (caught), 1 on
the product.

## Traps met in the benches

- After a `noise` run over many points ngspice leaves its totals as the current plot; the
  spectrum is the plot before (`setplot previous`). The plot numbers are not predictable (the
  first noise plot here was noise2). A single-frequency run makes its spectrum plot only.
- `let` creates its vector in the current plot: after a second `tran`, vectors of the first
  are out of reach. cmp_kick carries the first run's figures across as variables (`set`).
- Holding the clock high by altering the pulse to equal levels at the same 1 us period made
  the second run stop, "timestep too small" at 8.5 us (ss_cold, ff_hot, 2 ns maximum step):
  note "Filter: kick bench stopped on a flat clock".
- Benches probe the comparator's nets as in the schematic (v(xc.xcmp.xa)); signoff maps them
  to the extraction's flat names (xc.xcmp_xa). A deck run outside signoff on the extracted
  netlist needs the same mapping.
