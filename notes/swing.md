# The integrator's swing at the lowest RC, and past it

RC is lowest at ff_hot and ff_hot_low (374.9 us, rc_value: res and cap low, 105 C, rint's
coefficient restored). A zero-input run-up then peaks at vcm + 128 us x 1.125 V / RC plus the
PRE_RD residue. convert at vin = 0, core extracted (CI run of 2026-12-25, 09:59 UTC):
out_peak_v 1.5118 V at ff_hot and 1.5157 V at ff_hot_low, against the own row out_peak
(1.52 V); 1.2855 V is the lowest (ss_cold, 915 us). The ff_hot_low margin is 4.3 mV; an op-amp offset at 3 sigma (3.4 mV) moves
the whole integrator by that much, which leaves about 0.9 mV.

What the 1.52 V line guards: the op-amp keeps 66 dB up to swing_hi_v = 1.605 V at ff_hot_low
(1.610 sf_cold, 1.625 ss_cold; opamp_ol), and the comparator decides right with its input at
1.52 V and at 1.05 V (cmp_tran, all five corners and six crossings). So the real headroom at
the zero-input peak is 89 mV at ff_hot_low, and the row keeps 85 mV of it in reserve.

Past the swing: only inputs below zero reach it. At the overrange edge (N2 = 320, vin =
-0.125 V) the peak is about 1.55 V at 375 us, still inside 1.605 V. The op-amp's 1.605 V is
reached for vin below about -0.28 V, outside the converter's input range (and below ground,
where the multiplexer's junctions conduct). There the op-amp loses gain, vg rises above vcm,
and charge is lost from the run-up; the run-down then starts from about 1.6 V and still takes
(1.6 - 1.125) V / (0.5 V / 375 us) = 356 clocks, past the cut at 321: the logic stops the
run-down, flags overrange and clamps the code at 0, which is the right answer for a negative
input. The comparator only has to tell out from vcm near the trip, so its input above 1.52 V
costs nothing.
