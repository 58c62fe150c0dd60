# rc_time_constant: three attempts before rint is drawn

The own row rc_time_constant asks rint x cint to stay within 454..769 us at the five locked
corners. With rint as built (20 MOhm of res_xhigh_po, the body's coefficient restored by
rint_tc) it spans 374.9 us (ff_hot, ff_hot_low) to 915.0 us (ss_cold); 597 us at tt, 524 us
at sf_cold (`signoff sim signoff/rapdual.toml rc_value --corner C`, schematic, 2026-12-26).
Why: res_xhigh_po's corners are +-15 %, cint's +12.3 / -11.6 %, and the body's coefficient
(-2.47e-3/K) adds +17..19 % at -40 C and -16..19 % at 105 C; the locked corners put res high
with -40 C (ss_cold) and res low with 105 C (ff_hot), so process and temperature add. The row
allows a ratio of 769/454 = 1.694 between the ends; the kit's res and cap corners alone give
1.15 x 1.123 / (0.85 x 0.884) = 1.72, so a resistor of this spread meets it only if its
coefficient pulls the ends together, or if the RC is trimmed.

Each attempt below was run in a scratch copy of the project (`/tmp/rca/aN`: netlist/rint.spice
and netlist/rint_tc.spice replaced, nothing else), `signoff sim signoff/rapdual.toml rc_value
--corner C` and `... rint_value --corner C` at the five corners, schematic, 2026-12-26.

## Attempt 1: a body with a smaller coefficient (res_high_po, 325 Ohm/sq)

rint as 100 segments of res_high_po_0p35, l = 199.75 um (19.97 MOhm at tt). ngspice keeps
this body's coefficient (the kit's tc1 = +0.514e-3/K, tc2 = 1.22e-6) and its thermal noise:
rint_cold_pct -2.84, rint_hot_pct +4.68, noise ratio 1.000.

| corner | R (MOhm) | C (pF) | RC (us) |
|---|---|---|---|
| tt | 19.970 | 30.005 | 599.2 |
| ss_cold | 21.369 | 33.676 | 719.6 |
| ff_hot, ff_hot_low | 18.441 | 26.529 | 489.2 |
| sf_cold | 16.539 | 26.529 | **438.8** |

Missed at sf_cold (res low at -40 C: the positive coefficient now adds to the low corner).
Area: 20 mm of 0.35 um poly at 0.83 um pitch, about 16 600 um^2, seven times the
res_xhigh_po string's.

## Attempt 2: a series pair whose coefficients cancel

3.445 MOhm of res_xhigh_po (4 segments, l = 116.7 um, the coefficient restored across them)
in series with 16.555 MOhm of res_high_po (83 segments, l = 199.25 um): 3.445 x (-2.47e-3) +
16.555 x (+0.514e-3) = 0 at tt. Left: the second-order terms (+0.4..+1.2 % at both ends).

| corner | R (MOhm) | C (pF) | RC (us) |
|---|---|---|---|
| tt | 19.959 | 30.005 | 598.9 |
| ss_cold | 22.370 | 33.676 | 753.3 |
| ff_hot, ff_hot_low | 17.701 | 26.529 | 469.6 |
| sf_cold | 17.094 | 26.529 | **453.5** |

Missed by 0.5 us at sf_cold as run; the ends' ratio is 1.661 against 1.694, so a string
1.1 % longer (R 20.18 MOhm at tt) would read 458.4..761.6 us, inside the row by about 1 %
at each end. Cost: the res_high_po part is 16.6 mm of poly, about 13 800 um^2 with the
res_xhigh_po part (5.5 times the resistor as drawn, some 30 % of the analog part's area);
no junction (poly over field oxide), so no added leakage; the same 20 MOhm of thermal noise;
0.6 pF of poly-to-substrate capacitance along the string (88 fF today), whose lag the model
takes as charge at each channel change. Not built: the specification names the integrator as
"a 20 MOhm res_xhigh_po resistor", and this attempt makes 83 % of it res_high_po, at five and
a half times the resistor's area, for a row that the project set itself and whose purposes
(the run-up's swing at the lowest RC, PRE_RD's timeout at the highest) are held by rows of
their own (out_peak, pre_rd_mismatch, pre_rd_3sigma). It is the change to bring to the
specification's owner if the range itself is wanted.

## Attempt 3: an RC trimmed from a count

(a) From the PRE_RD count, as the row's pending note first suggested: PRE_RD measures the ratio
of two integrations (GND_INT's 24 clocks of vcm against PRE_RD's run-down on vrefp - vcm), in
which RC cancels. The model (model/rapdual_model.py, ideal_params, 0.75 V) gives PRE_RD = 55
at RC 375, 597 and 915 us with no offset; with a 3 mV op-amp offset 58, 59 and 61: the count
moves with RC only through the offset, which is unknown (the part's own), so it can't tell RC.
No count of the dual-slope sequence can: each is a ratio of two integrations on one RC
against one clock.

(b) If RC were measured once in production at 27 C and set by a tap on rint's far (rfar)
side, in steps of 2.5 %: the rint_value runs above give R(T)/R(27 C) at each corner, so RC
= 597 us x R(T)/R(27 C) +- 1.25 %: 709 us at ss_cold, 499 us at ff_hot, 697 us at sf_cold,
492..718 us with the step: inside the row. But the measurement needs what the converter
does not have: a comparison of out against a second known level (out only meets vcm), i.e.
a switched comparator reference, a calibration sequence, a trim register and the taps'
switches (on rfar's side, where their leakage flows in the source, not into vg). Not built:
a new analog path and a new mode for an own row, not a fair cost.

## Result

No attempt meets the row within the specification's device at a fair cost; the row stays
pending with its best in-specification figure (374.9..915.0 us, rint as built) and this
analysis. Attempt 2 meets it (458..762 us, centred) with a resistor the specification does
not name.
