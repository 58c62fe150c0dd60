# cmpfilt: the comparator's input filter

The derivations behind `netlist/cmpfilt.spice`, whose devices carry the short reasons for their sizes. The filter's design and its runs: notes/cmp-filter.md.

cmpfilt: the comparator's input filter (Rapdual), first order, between the integrator's

output (a = out) and the comparator's input (b = outf). R from a to b, C from b to vss;
no DC current (b drives only the preamp's gates).

Why: each conversion ends on two comparator trips (PRE_RD and RUN_DOWN), and each sees the
wideband noise on out (the op-amp's, about 150 nV/rtHz flat to ~1 MHz: 252 uV rms at
ss_cold, 304 tt, 371 ff_hot above 10 kHz, .noise of the integrator). One count of ramp is
0.55 mV at ss_cold (RC 915 us), so the decision noise
  sigma = sqrt(2)*sqrt(v_outf^2 + v_cmp^2)/s   (counts rms)
must have v_outf^2 + v_cmp^2 <= (0.155 mV)^2 there for 0.4 LSB; with the comparator at its
130 uV budget that leaves v_outf <= 84 uV, the filter's own kT/C included.
The filter's lag tau is the same at both trips (same slope) and cancels like the
comparator's delay, but it lengthens PRE_RD by tau clocks against a fixed 73-clock timeout:
tau no larger than the noise needs.

Sizing. tau = R*C, C being the MIM plus the resistor's own sub-terminal capacitance, the
preamp's gates and the drawn wiring on b (0.37 pF at tt); R and C move with their corners.
Filtered out-noise and kT/C at ss_cold against tau (the integrator's .noise at out above
10 kHz through 1/(1 + (2 pi f tau)^2), a scratch run of the model bench's noise deck):
  tau 1.0 us 66 uV, 2.0 us 46, 2.5 us 41; kT/C 36 uV at -40 C with 2.4 pF.
Budget at ss_cold with the comparator at its 130 uV: v_outf^2 <= (154.5 uV)^2 - (130 uV)^2,
84 uV. The drawn filter, read at outf in that deck: 61 uV at ss_cold (tau 1.95 us), so
  sigma = sqrt(2)*sqrt(61^2 + 130^2)/546 = 0.37 LSB rms at the budget, 0.33 with the
  comparator's own 111 uV (cmp_noise, core extracted); 0.26 at tt, 0.19 at ff_hot.
PRE_RD grows by tau: 60 clocks at ss_cold and zero input against 58 without the filter
(convert, core extracted, 2026-12-25). 1 MOhm with 2.5 pF (tau 3.1 us at ss_cold) would buy
about 0.01 LSB for one more PRE_RD clock.
Figures from cmp_noise on the extracted core (2026-12-25): R 0.752 MOhm tt, 0.805 ss_cold,
0.694 ff_hot, 0.624 sf_cold; C 2.19 pF tt, 2.42 ss_cold, 1.98 ff_hot, 1.99 sf_cold;
tau 1.65 us tt, 1.95 ss_cold, 1.37 ff_hot and ff_hot_low, 1.24 sf_cold.
