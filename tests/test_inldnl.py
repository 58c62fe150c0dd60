"""Short tests of the INL/DNL code (model/inldnl.py) and of the model's sequence
(model/rapdual_model.py) on an ideal integrator. Capture files: tests/cases/ (written by
tests/cases/make_cases.py)."""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import inldnl                      # noqa: E402
import rapdual_model as rm         # noqa: E402

CASES = os.path.join(HERE, "cases")
LSB = inldnl.LSB
T0 = inldnl.ideal_transitions()


def case(name):
    return os.path.join(CASES, name)


# ---- DNL and INL from transitions ----

def test_ideal_is_zero():
    r = inldnl.analyse(T0)
    assert r["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert r["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert r["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert r["gain_err_lsb"] == pytest.approx(0, abs=1e-9)


def test_missing_code_dnl_is_minus_one():
    t = T0.copy()
    t[99] = t[100]                 # T(100) = T(101): code 100 has no width, 99 two
    r = inldnl.analyse(t)
    assert r["dnl"][99] == -1.0    # DNL(100), exactly
    assert r["dnl"][98] == pytest.approx(1.0, abs=1e-9)    # DNL(99)
    assert r["dnl_lsb"] == -1.0    # the tie goes to the missing code


def test_missing_code_least_dnl_and_count():
    # one missing code given as transitions: the least DNL is exactly -1, its neighbour's +1
    # is the greatest, and one code is counted missing, whichever is the larger in magnitude
    t = T0.copy()
    t[99] = t[100]                 # T(100) = T(101): code 100 has no width
    r = inldnl.analyse(t)
    assert r["dnl_min"] == -1.0
    assert r["dnl_max"] == pytest.approx(1.0, abs=1e-9)
    assert r["missing_codes"] == 1
    # a hair of gain error makes the +1 the larger magnitude: the least is still -1
    t2 = t * (1 + 1e-7)
    r2 = inldnl.analyse(t2)
    assert r2["dnl_min"] == -1.0
    assert r2["missing_codes"] == 1


def test_no_missing_code_when_ideal():
    r = inldnl.analyse(T0)
    assert r["missing_codes"] == 0
    assert r["dnl_min"] == pytest.approx(0, abs=1e-9)
    assert r["dnl_max"] == pytest.approx(0, abs=1e-9)


def test_two_missing_codes_counted():
    t = T0.copy()
    t[49] = t[50]                  # code 50 missing
    t[199] = t[200]                # code 200 missing
    r = inldnl.analyse(t)
    assert r["missing_codes"] == 2
    assert r["dnl_min"] == -1.0


def test_missing_code_from_capture():
    r = inldnl.analyse_capture(case("missing_code.csv"))
    # code 100's inputs read 101: T(100) = T(101), code 101 is two steps wide
    assert r["dnl"][99] == -1.0
    assert r["dnl"][98] == pytest.approx(0, abs=1e-9)
    assert r["dnl"][100] == pytest.approx(1.0, abs=1e-9)
    assert r["dnl_lsb"] == -1.0


def test_dnl_index_is_the_code_after_the_transition():
    # T(51) 0.3 LSB late: code 50 is 0.3 LSB wide, code 51 0.3 narrow
    t = T0.copy()
    t[50] += 0.3 * LSB
    r = inldnl.analyse(t)
    assert r["dnl"][49] == pytest.approx(0.3, abs=1e-9)    # DNL(50)
    assert r["dnl"][50] == pytest.approx(-0.3, abs=1e-9)   # DNL(51)
    assert r["inl"][50] == pytest.approx(0.3, abs=1e-9)    # INL(51): late is positive
    assert r["inl_lsb"] == pytest.approx(0.3, abs=1e-9)


def test_inl_is_from_the_terminal_line():
    # a bow of 0.8 LSB at mid-scale on top of an offset and a gain error: the terminal line
    # takes the offset and gain out, the bow stays
    k = np.arange(1, 256)
    bow = 0.8 * LSB * (1 - ((k - 128) / 127) ** 2)
    t = 1.02 * T0 + 1.5 * LSB + bow
    r = inldnl.analyse(t)
    # the line's step is 1.02 LSB, so the bow reads 0.8/1.02 LSB
    assert r["inl_lsb"] == pytest.approx(0.8 / 1.02, abs=1e-9)


# ---- offset and gain error signs ----

def test_offset_sign_from_capture():
    # every transition 0.25 LSB early: the converter reads high, offset +0.25
    r = inldnl.analyse_capture(case("offset.csv"))
    assert r["offset_lsb"] == pytest.approx(0.25, abs=1e-9)
    assert r["gain_err_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("shift", [0.4, -0.4])
def test_offset_sign(shift):
    r = inldnl.analyse(T0 + shift * LSB)          # late transitions read low
    assert r["offset_lsb"] == pytest.approx(-shift, abs=1e-9)


def test_gain_error_sign():
    # span 1 % short: gain high, +2.54 LSB over the 254 LSB between T(1) and T(255)
    t = T0[0] + 0.99 * (T0 - T0[0])
    r = inldnl.analyse(t)
    assert r["gain_err_lsb"] == pytest.approx(2.54, abs=1e-9)
    assert r["dnl_lsb"] == pytest.approx(0, abs=1e-9)


# ---- the worst signed pick ----

@pytest.mark.parametrize("x, want", [
    ([0.3, -0.5], -0.5), ([-0.5, 0.3], -0.5),
    ([0.5, -0.3], 0.5), ([-0.3, 0.5], 0.5),
    ([np.nan, -0.2, 0.1], -0.2), ([1.0, -1.0], -1.0), ([-1.0, 1.0], -1.0),
])
def test_worst_pick(x, want):
    assert inldnl.worst(x) == want


@pytest.mark.parametrize("wide_first", [True, False])
def test_worst_dnl_both_orders(wide_first):
    # one code 0.4 LSB wide and another 0.6 LSB narrow, in either order along the scale
    t = T0.copy()
    a, b = (60, 180) if wide_first else (180, 60)
    t[a:] += 0.4 * LSB             # code a is wide
    t[b:] -= 0.6 * LSB             # code b is narrow
    r = inldnl.analyse(t)
    # the line through the ends has a step of (254 - 0.2)/254 LSB
    q = (254 - 0.2) / 254
    assert r["dnl_lsb"] == pytest.approx(0.4 / q - 1, abs=1e-9)         # -0.5996
    assert max(r["dnl"]) == pytest.approx(1.4 / q - 1, abs=1e-9)        # +0.4011
    # both ends are picked right in either order
    assert r["dnl_min"] == pytest.approx(0.4 / q - 1, abs=1e-9)
    assert r["dnl_max"] == pytest.approx(1.4 / q - 1, abs=1e-9)
    assert r["missing_codes"] == 0


@pytest.mark.parametrize("high_first", [True, False])
def test_inl_least_and_greatest_both_orders(high_first):
    # INL +0.3 LSB at one code and -0.7 LSB at another, in either order along the scale:
    # both ends are reported, not only the larger magnitude
    t = T0.copy()
    a, b = (60, 180) if high_first else (180, 60)
    t[a] += 0.3 * LSB
    t[b] -= 0.7 * LSB
    r = inldnl.analyse(t)
    assert r["inl_max"] == pytest.approx(0.3, abs=1e-9)
    assert r["inl_min"] == pytest.approx(-0.7, abs=1e-9)
    assert r["inl_lsb"] == pytest.approx(-0.7, abs=1e-9)


# ---- captures that can't be read ----

def test_truncated_capture_fails():
    with pytest.raises(inldnl.CaptureError, match="truncated"):
        inldnl.read_capture(case("truncated.csv"))


def test_garbled_capture_fails():
    with pytest.raises(inldnl.CaptureError, match=r"garbled.*1o7"):
        inldnl.read_capture(case("garbled.csv"))


def test_capture_without_end_line_fails(tmp_path):
    text = open(case("ideal.csv")).read()
    p = tmp_path / "no_end.csv"
    p.write_text(text[:text.index("# end")])       # whole rows, end line lost
    with pytest.raises(inldnl.CaptureError, match="truncated"):
        inldnl.read_capture(str(p))


def test_capture_row_count_checked(tmp_path):
    lines = open(case("ideal.csv")).read().split("\n")
    del lines[500]                                  # a row lost in the middle
    p = tmp_path / "short.csv"
    p.write_text("\n".join(lines))
    with pytest.raises(inldnl.CaptureError, match="truncated"):
        inldnl.read_capture(str(p))


def test_ideal_capture_reads():
    vin, code = inldnl.read_capture(case("ideal.csv"))
    assert vin.size == 4 * 256 + 16
    r = inldnl.analyse(inldnl.transitions_from_sweep(vin, code))
    # each transition lies halfway between two of the sweep's points: found exactly
    assert r["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert r["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert r["offset_lsb"] == pytest.approx(0, abs=1e-9)


# ---- the model's sequence on an ideal integrator ----

def test_model_ideal_codes():
    p = rm.ideal_params()
    code, n2, pre = rm.convert(p, [0.0, 0.25, 0.75, 0.996])
    assert code.tolist() == [0, 64, 192, 255]
    assert n2.tolist() == [288, 224, 96, 33]


def test_model_comparator_offset_cancels():
    # a 3 mV trip offset and a late comparator move PRE_RD, not the code
    p = rm.ideal_params()
    base = rm.convert(p, [0.25, 0.75])
    p.v_cmp = 3e-3
    moved = rm.convert(p, [0.25, 0.75])
    assert moved[0].tolist() == base[0].tolist()
    assert moved[2][0] != base[2][0]


def test_model_leak_rising_with_out_reads_high_at_low_vin():
    # a current into vg that grows with out above vcm (2 nA per 100 mV) takes charge from
    # the run-up and the run-down alike: N2 is short by about the charge over 25 fC a count.
    # At 0.1 V out peaks 0.22 V above vcm: about 2.4 nA on average over the 330 us above
    # vcm, 32 counts high; at 0.9 V (peak 48 mV) about 0.5 nA over 186 us, 3.6 counts.
    p = rm.ideal_params()
    p.leak_out_grid = np.array([0.0, 1.125, 2.2])
    p.leak_i = np.array([0.0, 0.0, 2e-9 * (2.2 - 1.125) / 0.1])
    code = rm.convert(p, [0.1, 0.9])[0]
    ideal = rm.convert(rm.ideal_params(), [0.1, 0.9])[0]
    high = code - ideal
    assert 25 <= high[0] <= 40
    assert 2 <= high[1] <= 5


def test_model_sweep_ideal_transitions():
    # the ideal integrator decides half a clock after the trip: T(k) = (k - 0.5) LSB exactly
    t, _ = rm.transitions(rm.ideal_params())
    assert np.max(np.abs(t / LSB - (np.arange(1, 256) - 0.5))) < 1e-5
    r = inldnl.analyse(t)
    assert abs(r["inl_lsb"]) < 1e-5 and abs(r["dnl_lsb"]) < 1e-5


def test_model_opamp_offset_gain_sign():
    # vg 2 mV above vcm: run-up (vg - vin)/R, run-down (vrefp - vg)/R, so
    # N2 = 128 (vg - vin)/(0.5 V - 2 mV): the span T(255) - T(1) is 0.4 % short of 254 LSB,
    # a gain error of +1.016 LSB (gain high); the transfer stays straight
    p = rm.ideal_params()
    p.vg_of_vx = p.vg_of_vx + 2e-3
    r = inldnl.analyse(rm.transitions(p)[0])
    assert r["gain_err_lsb"] == pytest.approx(254 * 0.004, abs=0.01)
    assert abs(r["inl_lsb"]) < 0.01 and abs(r["dnl_lsb"]) < 0.01


# ---- the comparator's filter, the trips as fractional counts, the trim ----

def test_model_trip_fractions_ideal():
    # ideal integrator: the run-down's crossing lies 96 - (PRE_RD - trip_pre) counts into it
    # at 0.75 V (the PRE_RD residue carried over), for any comparator trip level
    for v_cmp in (0.0, 0.3e-3, -0.7e-3):
        p = rm.ideal_params()
        p.v_cmp = v_cmp
        r = rm.convert(p, [0.75], detail=True)
        pre, tp, td = r["pre_rd"][0], r["trip_pre"][0], r["trip_down"][0]
        assert pre - 1 < tp <= pre
        assert r["n2"][0] - 1 < td <= r["n2"][0]
        assert td == pytest.approx(96 - (pre - tp), abs=1e-6)
        # out - vg at the end of RUN_UP: vx at the rising edge that ends PRE_RD (the ramp
        # crossed the trip level at trip_pre - 1/2 clocks into the phase, PRE_RD - trip_pre +
        # 1/2 counts before that edge) plus 128 counts of (vcm - vin)/RC
        s = (p.vrefp - p.vcm) / (p.r_int * p.c_int) * rm.T_CLK       # V a count, run-down
        want = (v_cmp - (pre - tp + 0.5) * s) + 128 * (p.vcm - 0.75) / (p.r_int * p.c_int) * rm.T_CLK
        assert r["vx_runup"][0] == pytest.approx(want, abs=1e-6 * s)


def test_model_filter_lag_cancels():
    # a 3 us filter delays both trips by 3 clocks of ramp: PRE_RD 3 longer, the codes equal
    p = rm.ideal_params()
    base = rm.convert(p, [0.1, 0.25, 0.75, 0.9])
    p.tau_f = 3e-6
    lag = rm.convert(p, [0.1, 0.25, 0.75, 0.9])
    assert lag[0].tolist() == base[0].tolist()
    assert (lag[2] - base[2]).tolist() == [3, 3, 3, 3]


def test_model_test_mode_runs_up_on_ground():
    # the test mode's run-up on the GND channel: count 288 whatever vin is
    p = rm.ideal_params()
    code, n2, pre = rm.convert(p, [0.0, 0.5, 0.9], test_mode=True)
    assert n2.tolist() == [288, 288, 288]


@pytest.mark.parametrize("s_cal", [2304 - 40, 2304 - 7, 2304, 2304 + 1, 2304 + 13, 2304 + 55])
def test_code_trim_arithmetic(s_cal):
    # the logic's integer arithmetic equals clamp(288 - round(N2 - d), 0, 255), rounded half
    # up, with d = (S/8 - 288)(128 + N2)/416
    n2 = np.arange(1, 322)
    code = np.clip(288 - n2, 0, 255)
    got = rm.code_trim(code, n2, s_cal)
    d = (s_cal / 8 - 288) * (128 + n2) / 416
    want = np.clip(288 - np.floor(n2 - d + 0.5), 0, 255).astype(int)
    assert got.tolist() == want.tolist()


def test_code_trim_before_calibration_and_count_zero():
    assert rm.code_trim([64, 192], [224, 96], None).tolist() == [64, 192]
    assert rm.code_trim([64, 192], [224, 96], -1).tolist() == [64, 192]
    assert rm.code_trim([0], [0], 2310).tolist() == [0]


def test_trim_removes_an_opamp_offset():
    # 3 mV of op-amp offset on an ideal integrator: 0.25 V reads about 2 counts off
    # (704 counts/V); the calibration's count sum brings it back within one count
    p = rm.ideal_params()
    cal = rm.convert(p, np.zeros(8), test_mode=True, dvos=3e-3)
    s_cal = int(np.sum(cal[1]))
    code, n2, _ = rm.convert(p, [0.25, 0.75], dvos=3e-3)
    assert abs(code[0] - 64) >= 2
    trimmed = rm.code_trim(code, n2, s_cal)
    assert np.all(np.abs(trimmed - np.array([64, 192])) <= 1)


def test_noise_of_zero_changes_nothing_and_draws_repeat():
    p = rm.ideal_params()
    p.tau_f = 2e-6
    vin = np.linspace(0.01, 0.99, 200)
    quiet = rm.convert(p, vin)
    nz = rm.Noise(sigma_cmp=0.0, sigma_outf=0.0, tau=2e-6, s_i=0.0,
                  rng=np.random.default_rng(3))
    assert rm.convert(p, vin, noise=nz)[0].tolist() == quiet[0].tolist()
    # a noisy run repeats with its seed, and moves some codes by a count
    runs = []
    for _ in range(2):
        nz = rm.Noise(sigma_cmp=0.5e-3, sigma_outf=0.3e-3, tau=2e-6, s_i=40e-15,
                      rng=np.random.default_rng(3))
        runs.append(rm.convert(p, vin, noise=nz)[0])
    assert runs[0].tolist() == runs[1].tolist()
    moved = np.abs(runs[0] - quiet[0])
    assert 0 < np.count_nonzero(moved) and moved.max() <= 3
