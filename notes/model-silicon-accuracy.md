# Model: silicon accuracy (decision noise, offsets, PRE_RD at 3 sigma, trim, finer checks)

The sign-off judges noiseless, mismatch-free transients. The model bench now gives, at each
corner and from that corner's runs, the figures such a transient cannot show. Each is labelled
in the bench's output: decision noise is an estimate from .noise, the trimmed shares are the
model's draws, the offsets come from mismatch runs of the schematics inside the bench.

## Method

Filter. The comparator decides on outf, the output of the first-order filter (cmpfilt) from out.
The model steps outf' = (out - outf)/tau beside vx. tau is read on the extracted core: the
phase of v(xc.outf)/v(out) at 1 kHz in the opamp_dc deck (the same figure as cmp_noise's
flt_tau_us: 1.650 us tt, 1.950 ss_cold, 1.374 ff_hot). The comparator deck now runs out down
and back up at the run-down slope through the trip (amplitude 3 mV + 1.5 x the lag) and reads
the trip level twice: against the model's outf (the op-amp table's out at the state vx, through
the model's filter, so the lag is counted once, by the model, and the clocked kickback's share
at the decision stays in the trip) and against v(xc.outf) itself (the frame of the transistor
conversion's own outf).

Decision noise (estimate). Two .noise runs of the integrator (clock held high, as cmp_tran's and
cmp_noise's): at out (the input-current noise s_i, 100 Hz..1 kHz) and at v(xc.outf). On outf the
white input current makes s_i^2 |Z|^2 (Z = onoise/inoise of the outf run); the rest, S_w, is the
op-amp's output noise through the filter and the filter resistor's own kT/C. S_w is weighed by
the two trips' difference, 2(1 - cos wT), T = 128 + N2 counts at 0.75 V (exact below 100/T, its
mean 2 above); the current is counted as charge over T; the comparator's own noise is
benches/cmp_noise.sp's cmp_noise_uv, run as it stands with the corner's header and netlist (its
probes below the core rewritten as the sign-off writes them for the flat extraction,
xc.xcmp.xa to xc.xcmp_xa), independent at each decision. sigma^2 = (2 v_cmp^2 + int S_w
2(1 - cos wT) df)/s^2 + (charge/count)^2, s = one count of run-down ramp.

Offsets. Inside the bench, with this corner's header made a mismatch sample's
(MC_MM_SWITCH=1, `.option seed=K`): benches/opamp_offset.sp as it stands for K = 1..100, and
benches/cmp_offset.sp for K = 1..30 with its ramp cut to vcm +- 4.5 mV (same 0.25 mV steps on the
same lattice, same 4 us start). The op-amp's 100 seeds at tt equal the sign-off's 100 samples
within 5e-7 mV, the printed digits (`signoff sim ... opamp_offset --corner tt --samples 100`,
2026-12-25, read by tools/production_trim.py; seeds 1..3: 0.57746, -1.34890, -0.11515 mV). The comparator's: 29 of 30 seeds equal the sign-off's 30 samples at tt
(`signoff sim ... cmp_offset --corner tt --samples 30`, 2026-12-25); seed 19 reads -0.50 mV
against -0.75: its trip comes 20 us into the cut ramp against 60 us into the whole one, and the
comparator's decision that close to its trip still moves 20 us after the start (not traced further). The spreads agree (sign-off
mean 0.092, sigma 0.874 mV; the bench's 0.100, 0.868). A spread of 0 or fewer than 3 distinct
values fails the bench (mismatch off). Tried and dropped: a coarse ramp then a fine one in one
ngspice run with alterparam and reset: the fine ramp's trips came 20 us after the reset and read
0.25 mV off on 5 of 6 seeds for the same reason (the mismatch itself was kept across reset: an
op-amp deck read 0.57746 mV before and after two resets).

PRE_RD at 3 sigma. The model's PRE_RD (filter in it) with Vos - Vcmp moved by
+-3 sqrt(sigma_os^2 + sigma_cmp^2), each offset by its share (Vos by d sigma_os^2/sigma_d^2,
Vcmp by -d sigma_cmp^2/sigma_d^2, the most likely point at that distance); the longer. Beside
it the linear worst case (+-3 sigma_os, -+3 sigma_cmp) and the op-amp |mean| + 3 sigma that
would bring the row to 71 clocks with this comparator spread (bisection on the model).

Trim. 4000 parts (numpy seed 1), op-amp and comparator offsets N(0, sigma) about the model's own
(extracted, mismatch-free) values, noise on every conversion (comparator independent at each
decision; outf an Ornstein-Uhlenbeck process with the filter's tau, sampled at the falling
edges, sigma = sqrt(weighed S_w / 2); the input current as one charge a conversion at the start
of RUN_DOWN); 8 test-mode conversions (run-up on the GND channel, as the logic's sel_gnd) give
S; the logic's arithmetic gives code_trim. All 44 000 conversions in one vectorised run.

Finer checks. Trips as fractional counts: trip = N - 1 + u_(N-1)/(u_(N-1) - u_N), u_j the
comparator's input less its trip level at the phase's j-th falling edge; the model in its frame,
the transistors from convert's new meas lines (v(xdut.xcore.outf) at the deciding edge and the
one before it) with the trip level read on v(xc.outf). out - vg at the rising edge that ends
RUN_UP, in counts of the run-down slope.

## Figures (model bench, `signoff sim signoff/rapdual.toml model --corner C`, 2026-12-25,
## core with the filter drawn and extracted; tt, ss_cold, ff_hot before the merge of the
## logic's cal and code_trim, sf_cold and ff_hot_low after it)

| figure | tt | ss_cold | ff_hot | sf_cold | ff_hot_low | row |
|---|---|---|---|---|---|---|
| decision_noise_lsb (estimate) | 0.259 | 0.334 | 0.192 | 0.211 | 0.193 | <= 0.4 |
| - outf at one decision, uV | 77.8 | 64.4 | 94.4 | 73.3 | 94.6 | |
| - comparator (cmp_noise_uv), uV | 131.6 | 111.4 | 154.0 | 121.5 | 154.6 | |
| - input current, counts | 0.019 | 0.022 | 0.016 | 0.016 | 0.016 | |
| one count of ramp, mV | 0.838 | 0.547 | 1.334 | 0.955 | 1.334 | |
| opamp_vos mean / sigma, mV (100 seeds) | -0.126 / 1.089 | -0.128 / 1.092 | -0.132 / 1.156 | -0.139 / 1.123 | -0.132 / 1.156 | |
| cmp_vos mean / sigma, mV (30 seeds) | 0.100 / 0.868 | 0.117 / 0.878 | 0.150 / 0.829 | 0.125 / 0.870 | 0.117 / 0.779 | |
| pre_rd_3sigma, clocks | 64 | 68 | 61 | 63 | 61 | <= 71 |
| pre_rd_linear_wc, clocks | 66 | 71 | 63 | 65 | 63 | |
| op-amp budget for 71 clocks, mV | 9.15 | 5.27 | 14.8 | 10.7 | 14.7 | |
| trim_000, % (model's draws) | 99.28 | 99.25 | 99.48 | 99.53 | 99.45 | >= 99 |
| trim_025, % | 99.43 | 99.25 | 99.78 | 99.70 | 99.45 | >= 99 |
| trim_075, % | 99.78 | 99.58 | 99.98 | 99.85 | 99.95 | >= 99 |
| untrimmed 000 / 025 / 075, % | 89.6 / 91.2 / 98.1 | 89.3 / 90.3 / 97.5 | 88.5 / 90.5 / 98.2 | 88.5 / 90.8 / 98.4 | 90.6 / 90.5 / 98.4 | |
| model_trip_pre_rd, count | -0.013 | -0.014 | -0.011 | -0.014 | -0.010 | +-0.2 |
| model_trip_run_down, count | -0.014 | -0.014 | -0.012 | -0.014 | -0.011 | +-0.2 |
| model_runup_vx, count | 0.036 | 0.028 | 0.050 | 0.036 | 0.052 | +-0.1 |
| INL least / greatest, LSB | 0.000 / 0.014 | 0.000 / 0.018 | 0.000 / 0.011 | 0.000 / 0.019 | -0.003 / 0.000 | +-1 |
| missing_codes | 0 | 0 | 0 | 0 | 0 | 0 |
| model / transistor code at 0.75 V | 193 / 192 | 192 / 192 | 192 / 192 | 192 / 192 | 192 / 192 | +-1 |
| flt_tau_us | 1.650 | 1.950 | 1.374 | 1.240 | 1.373 | |
| bench CPU (user + sys), min | 5.56 | 6.29 | 5.64 | 5.85 | 5.06 | |

Every row met at the five corners. The trimmed shares at ss_cold keep 0.25 % over the row
(10 of 4000 parts); the binomial sigma at 4000 is 0.16 %. pre_rd_3sigma at ss_cold keeps 3
clocks: the op-amp's |mean| + 3 sigma may grow to 5.27 mV there (3.40 mV today).

tt's 0.75 V conversion sits at a knife edge since the filter: the transistors' run-down crosses
the trip level 0.019 count before a falling edge (94.981 against the deciding edge 96: the
transistors decided 1 at edge 95 with outf 0.016 mV under the deck's trip level, inside the
deck's 0.103 mV bracket) and the model's 0.033 count before it, so the model gives 193, the
transistors 192: vs_transistors_lsb = 1 (row +-1) while the finer rows read -0.013 and -0.014
count. Before the filter the PRE_RD residue put 0.75 V mid-code (offset_lsb 0.224); the
filter's lag (1.65 clocks, its fraction 0.65) moved the residue (offset_lsb 0.724).

Production trim (tools/production_trim.py on these three runs, the bench's own op-amp draws
standing in for the sign-off's samples, 100 parts x 40 noise draws): within +-1 at 0.25 V
99.58 % at ss_cold and 99.92 % at ff_hot, at 0.75 V 99.62 % and 100.00 %. The kit's mismatch
barely moves with temperature: per seed, the op-amp's mismatch at ff_hot is 1.06 x tt's
(drift sigma 0.093 mV, at most 0.34 mV), at ss_cold 1.003 x (0.030 mV), so a tt trim holds.

## Misses and cost

No row missed. The comparator's own noise from cmp_noise leaves out the StrongARM's
regeneration noise (its deck's hand estimate: 40 to 62 uV at tt); with 62 uV added at every
corner ss_cold reads sqrt(2 (64.4^2 + 111.4^2 + 62^2))/546.7 = 0.37 LSB rms, still under 0.4.
The bench's CPU time is 5.1 to 6.3 min a corner (it was 3.4 min at tt before
these additions): 100 op-amp decks (0.37 s each) and 30 comparator decks (2.7 s each) add about
2 min, the comparator trip deck doubled (14 to 28 s at tt, 38 s at ss_cold).
