#!/usr/bin/env python3
"""Make the production tester's windows (tester/windows.csv) from the spreads, and put the
model's draws through them (tester/model_yield.csv).

Usage (from the project's root, after the model bench has run at every corner):
    python3 tester/make_windows.py [--run build/signoff/rapdual] [--model-run CORNER=DIR ...]
                                   --describe "WHICH RUNS"

Each corner's model comes from the model bench's run folder RUN/spec/model/CORNER
(model_params.npz: tables, filter, noise, the offsets' spreads), or from --model-run.

The production sequence (benches/trim.sp): a calibration (8 test-mode conversions: cal_n0, the
mean of their counts), then vin = 0.25 V and 0.75 V, judged on code_trim.

Windows, per corner:
  zero  cal_n0 within N0 +- w, where N0 is the model's mean of cal_n0 for a part with no
        mismatch (over 2000 noise draws) and
            w = k0 x 3 sigma_os + 3 sigma_N0 + 0.5
        k0 the counts per volt of op-amp offset at zero input (the model's: a line through its
        noiseless test-mode counts over +-6 mV; about 832),
        sigma_os the op-amp's offset spread at the corner (the model bench's 100 seeds),
        sigma_N0 the spread of cal_n0 from decision noise alone (the same 2000 draws), and half
        a count for the count's quantization (cal_n0 follows the offset in steps, dithered by
        the noise, within half a count of a straight line);
  v025  code_trim 64 +- 2 (the specification's +-2 LSB, judged after the trim);
  v075  code_trim 192 +- 2.

The model's draws through the same windows, per corner: 4000 parts (numpy seed 1, as the model
bench's trim rows), op-amp and comparator offsets from the corner's spreads, noise on every
conversion. A part is good when its calibration completes, neither conversion errs, code_trim
is within +-2 LSB at both inputs and its op-amp offset (the model's own plus its draw) is within
the specification's 7 mV. Written: good parts and the share of them the windows reject, bad
parts and how many pass; and a bad part: op-amp offsets of +-10 mV and +-14 mV (well past
7 mV), 200 noise draws each, with the share rejected.

Both files are generated: their first line names this script and the runs.
"""
import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import rapdual_model as rm  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "ff_hot_low"]
SPEC_VOS = 7e-3          # the specification's op-amp offset bound (|mean| + 3 sigma)
CODES = {"v025": (0.25, 64, 2), "v075": (0.75, 192, 2)}
N_PARTS, SEED = 4000, 1
N_NOISE = 2000
BAD_VOS = (10e-3, -10e-3, 14e-3, -14e-3)
N_BAD = 200


def cal_counts(p, noise, dvos, n, seed):
    """n noisy calibrations (8 test-mode conversions each) of a part with op-amp offset dvos:
    cal_n0 (nan where abandoned)."""
    noise.rng = np.random.default_rng(seed)
    r = rm.convert(p, np.zeros(n * rm.N_CAL), test_mode=True, detail=True,
                   dvos=np.full(n * rm.N_CAL, dvos), noise=noise)
    n2 = r["n2"].reshape(n, rm.N_CAL).astype(float)
    bad = np.any((r["error"] | r["overrange"]).reshape(n, rm.N_CAL), axis=1)
    return np.where(bad, np.nan, n2.mean(axis=1))


def windows(p, noise, extra):
    """The corner's windows: {point: (lo, hi, how)}."""
    s_os = extra["opamp_vos_sigma"]
    n0 = cal_counts(p, noise, 0.0, N_NOISE, 11)
    if np.any(np.isnan(n0)):
        raise SystemExit("make_windows: a calibration with no mismatch was abandoned")
    # counts per volt of op-amp offset at zero input: a line through noiseless test-mode
    # counts at 49 offsets over +-6 mV (each count an integer; the line averages the steps)
    dv = np.linspace(-6e-3, 6e-3, 49)
    c = rm.convert(p, np.zeros(dv.size), test_mode=True, dvos=dv)[1]
    k0 = float(np.polyfit(dv, c, 1)[0])
    center, s_n0 = float(np.mean(n0)), float(np.std(n0, ddof=1))
    w = k0 * 3 * s_os + 3 * s_n0 + 0.5
    out = {"zero": (center - w, center + w,
                    f"N0 {center:.3f} +- ({k0:.0f} counts/V x 3 x {s_os * 1e3:.3f} mV + "
                    f"3 x {s_n0:.3f} + 0.5) = +-{w:.2f}")}
    for pt, (vin, ideal, tol) in CODES.items():
        out[pt] = (ideal - tol, ideal + tol, f"code_trim {ideal} +-{tol} (specification)")
    return out, k0


def through(p, noise, extra, win, dvos=None, n=N_PARTS, seed=SEED):
    """The model's draws through the windows: (rejected, good) per part."""
    d = rm.trim_draws(p, noise, extra["opamp_vos_sigma"], extra["cmp_vos_sigma"], n, seed,
                      vins=(0.25, 0.75), dvos=dvos)
    cal_ok = d["s_cal"] >= 0
    n0 = np.where(cal_ok, d["s_cal"] / 8.0, np.nan)
    lo, hi, _ = win["zero"]
    rej = ~cal_ok | ~((n0 >= lo) & (n0 <= hi))
    good = cal_ok & (np.abs(extra["opamp_vos"] + d["dvos"]) <= SPEC_VOS)
    for pt, (vin, ideal, tol) in CODES.items():
        e, ct = d[vin]["error"], d[vin]["code_trim"]
        lo, hi, _ = win[pt]
        rej |= e | (ct < lo) | (ct > hi)
        good &= ~e & (np.abs(ct - ideal) <= tol)
    return rej, good, n0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", default="build/signoff/rapdual")
    ap.add_argument("--model-run", action="append", default=[],
                    help="CORNER=DIR: the model bench's run folder at that corner")
    ap.add_argument("--describe", required=True, help="the runs, for the files' first line")
    ap.add_argument("--out", default="tester")
    ap.add_argument("--corners", default=",".join(CORNERS),
                    help="a subset, while working (the committed files hold all five)")
    a = ap.parse_args()
    corners = [c for c in a.corners.split(",") if c]
    mfold = {c: os.path.join(a.run, "spec", "model", c) for c in CORNERS}
    for item in a.model_run:
        c, _, d = item.partition("=")
        if c not in CORNERS or not d:
            sys.exit(f"make_windows: --model-run {item!r}: CORNER=DIR, CORNER one of {CORNERS}")
        mfold[c] = d
    head = (f"# generated by tester/make_windows.py from the model bench's runs ({a.describe}); "
            "do not edit")
    wrows, yrows = [], []
    for c in corners:
        npz = os.path.join(mfold[c], "model_params.npz")
        if not os.path.exists(npz):
            sys.exit(f"make_windows: {npz} is missing (the model bench at {c})")
        p, noise, extra = rm.load_params(npz)
        # the model's own op-amp offset (extracted, mismatch-free): vg - vcm at vx = 0
        extra["opamp_vos"] = float(np.interp(0.0, p.vx_grid, p.vg_of_vx) - p.vcm)
        win, k0 = windows(p, noise, extra)
        for pt, (lo, hi, how) in win.items():
            fig = "cal_n0" if pt == "zero" else ("code_trim_1" if pt == "v025" else
                                                  "code_trim_2")
            wrows.append(f"{c},{pt},{fig},{lo:.3f},{hi:.3f},\"{how}\"")
        rej, good, _ = through(p, noise, extra, win)
        ng, nb = int(good.sum()), int((~good).sum())
        gr, bp = int((good & rej).sum()), int((~good & ~rej).sum())
        yrows.append(f"{c},population,{N_PARTS},{ng},{gr},{100.0 * gr / max(ng, 1):.3f},{nb},{bp},"
                     f"\"good parts rejected {gr} of {ng}; bad parts passed {bp} of {nb}\"")
        print(f"{c}: zero window {win['zero'][0]:.2f}..{win['zero'][1]:.2f}; good parts "
              f"rejected {gr} of {ng} ({100.0 * gr / max(ng, 1):.2f} %), bad parts passed "
              f"{bp} of {nb}")
        for v in BAD_VOS:
            rej_b, good_b, n0_b = through(p, noise, extra, win, dvos=v, n=N_BAD, seed=SEED + 1)
            r = int(rej_b.sum())
            n0s = n0_b[~np.isnan(n0_b)]
            rng_txt = (f"cal_n0 {n0s.min():.2f}..{n0s.max():.2f}" if n0s.size else
                       "every calibration abandoned")
            yrows.append(f"{c},bad_vos_{v * 1e3:+.0f}mV,{N_BAD},{int(good_b.sum())},,,"
                         f"{N_BAD},{N_BAD - r},\"op-amp offset {v * 1e3:+.0f} mV: {rng_txt}; "
                         f"rejected {r} of {N_BAD}\"")
            print(f"{c}: bad part, op-amp offset {v * 1e3:+.0f} mV: {rng_txt}, rejected {r} of "
                  f"{N_BAD}")
    with open(os.path.join(a.out, "windows.csv"), "w") as f:
        f.write(head + "\n")
        f.write("# zero: cal_n0 (mean of the calibration's 8 counts) within the model's N0 +- "
                "(counts/V x 3 sigma_os + 3 sigma of cal_n0 from noise + 0.5); codes: code_trim "
                "within the specification's +-2 LSB\n")
        f.write("corner,point,figure,lo,hi,how\n")
        f.write("\n".join(wrows) + "\n")
    with open(os.path.join(a.out, "model_yield.csv"), "w") as f:
        f.write(head + "\n")
        f.write(f"# the model's draws through tester/windows.csv: {N_PARTS} parts (numpy seed "
                f"{SEED}); good = calibration completes, no error, |code_trim - 256 vin| <= 2 at "
                "0.25 and 0.75 V, |op-amp offset| <= 7 mV\n")
        f.write("corner,what,n,good,good_rejected,good_rejected_pct,bad,bad_passed,note\n")
        f.write("\n".join(yrows) + "\n")


if __name__ == "__main__":
    main()
