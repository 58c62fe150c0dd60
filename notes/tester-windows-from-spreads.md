# Tester: windows from the spreads, codes judged on code_trim

Seen (design review, "The tester's windows reject good parts"): the earlier windows were each
corner's noiseless transistor result +-1 count (zero 287..289, codes 63..65 and 191..193). A good
part spreads by sigma 0.92 count at zero from offset alone: 12 % of good parts failed without
noise, 27 to 36 % with it, while "15 of 15 passed" was a noiseless replay of the typical part.

Fix. The production sequence is now the trim's: a calibration (8 test-mode conversions), then
0.25 V and 0.75 V, one run of benches/trim.sp a corner (transistors, no mismatch). Windows
(tester/make_windows.py, from each corner's model bench run):

    zero  cal_n0 within N0 +- (k0 x 3 sigma_os + 3 sigma_N0 + 0.5)
    v025  code_trim 64 +- 2, v075 code_trim 192 +- 2 (the specification's +-2 LSB)

N0 is the model's mean cal_n0 for a part with no mismatch over 2000 noise draws, k0 the model's
counts per volt of op-amp offset at zero input (a line through its noiseless test-mode counts
over +-6 mV: 830 to 853, against 832 from N2 = 128 (vcm + Vos)/(vrefp - vcm - Vos)), sigma_os the
op-amp's spread over the bench's 100 seeds, sigma_N0 the spread of cal_n0 from noise alone, and
half a count for the count's steps. The zero windows are +-3.42 (sf_cold) to +-4.12 (ff_hot)
counts, about +-4.1 mV of op-amp offset at tt.

The same windows over the model's draws (tester/model_yield.csv; 4000 parts a corner, numpy
seed 1, offsets from the corner's spreads, noise on every conversion; a part is good when its
calibration completes, neither conversion errs, code_trim is within +-2 LSB at both inputs and
its op-amp offset within 7 mV): good parts rejected 0 of 4000 at tt, ss_cold and ff_hot, 1 at
sf_cold (0.025 %), 2 at ff_hot_low (0.05 %); no bad part among the draws. A bad part, op-amp
offset +-10 or +-14 mV in the model, 200 noise draws each: rejected 200 of 200 at every
corner (cal_n0 296.0 to 297.0 at +10 mV, 279.0 to 280.25 at -10 mV, against windows ending at
291.4 to 291.9 and beginning at 283.7 to 284.6; +10 mV at ss_cold and +14 mV at tt, ss_cold and
sf_cold time PRE_RD out, so the calibration is abandoned and the part fails).

On transistors, tt only (`python3 tester/run_tester.py --corners tt --jobs 1`, started
2026-12-25 18:57 UTC, 1819 s, windows of that corner as committed): cal_n0 287 (all 8 counts
287) in 283.72..291.76, pass; 0.25 V code 65, code_trim 64 in 62..66, pass; 0.75 V code 192,
code_trim 191 in 190..194, pass. The noiseless model at tt gives the same calibration count
(287, its fractional trip 286.92), the same 0.25 V conversion (code 65, count 223, code_trim 64)
and at 0.75 V code 193, count 95, code_trim 192: the 0.75 V knife edge of note "Model: silicon
accuracy" (the transistors' run-down crosses 0.02 count from a falling edge). A noiseless part
calibrates on 8 equal counts, so the count's step is not dithered away: N0 = 287, one count
under 288 for an offset of -0.064 mV (vg_vos_mv), takes 0.54 count from the 0.75 V result
(d = (2296 - 2304)(128 + 96)/3328), hence 191.
