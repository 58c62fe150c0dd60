#!/usr/bin/env python3
"""The datasheet's plots, from the runs' own output files.

Usage: python3 doc/plots.py [--run build/signoff/rapdual] --describe "RUN"
                            [--model-run DIR] [--wave-run DIR] [--ac-run DIR]
                            [--corners tt,ss_cold,...] [--only transfer,wave,loop]

A run's folder is what `signoff run signoff/rapdual.toml` leaves (build/signoff/rapdual) or
what `signoff sim signoff/rapdual.toml BENCH` leaves (--out DIR, or by default
build/signoff/rapdual.sim.BENCH): each bench's runs sit in DIR/spec/BENCH/<where>, where
<where> is the corner, then the run's parameters in name order (tt, tt_vin_0.75,
tt_tm_0.0_vin_0.75). Given --run R, a bench's folder is looked for in R, then in R.sim.BENCH;
a run written with {corner} (build/model/{corner}) is one folder per corner. When the plots
come from different runs, make each with --only and its own --describe. Read:
  transfer  spec/model/<corner>/model_transitions.csv (k, T_k in V, dnl, inl), the model
            bench's output: its transition levels against k LSB, DNL and INL per corner
            -> doc/transfer-inl-dnl.png
  wave      spec/convert/tt_[tm_0.0_]vin_0.75/convert_wave.txt (time, out, vg, cmp, sel_in,
            sel_ref, rst_int), written by benches/convert.sp: the integrator over one
            conversion at tt, every cell extracted, logic in d_cosim -> doc/integrator-tt.png
  loop      spec/opamp_ac/<corner>/opamp_ac_loop.txt (frequency, |T| dB, phase of T deg,
            closed-loop dB), written by benches/opamp_ac.sp: the follower's loop gain and
            phase, core and cint extracted -> doc/opamp-loop.png
Each plot's caption names its run (--describe, and the run folder's date). A missing or
unreadable input file stops the script with its name; nothing is plotted from less, and no
figure is made up.
"""
import argparse
import os
import sys
import time

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "ff_hot_low"]
COLORS = {"tt": "k", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_cold": "tab:green",
          "ff_hot_low": "tab:orange"}
DPI = 100


def need(path):
    if not os.path.exists(path):
        sys.exit(f"plots: {path} is missing")
    return path


def bench_dir(run, bench, leaves, corner="tt"):
    """The first of run/spec/BENCH/LEAF, run.sim.BENCH/spec/BENCH/LEAF that exists; a run
    given as build/model/{corner} names one folder per corner."""
    run = run.replace("{corner}", corner)
    tried = []
    for root in (run, f"{run.rstrip('/')}.sim.{bench}"):
        for leaf in leaves:
            d = os.path.join(root, "spec", bench, leaf)
            tried.append(d)
            if os.path.isdir(d):
                return d
    sys.exit(f"plots: no run folder of {bench}; tried {', '.join(tried)}")


def caption(fig, src, describe, what):
    """The run that made the plot: its description and its output file's date."""
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(os.path.getmtime(src)))
    text = f"{what}. Run: {describe} (output of {stamp}). Made by doc/plots.py."
    fig.text(0.01, 0.005, text, fontsize=7, ha="left", va="bottom", wrap=True)


def save(fig, name):
    fig.savefig(name, dpi=DPI)
    plt.close(fig)
    kb = os.path.getsize(name) / 1024
    print(f"plots: wrote {name} ({kb:.0f} kB)")
    if kb > 100:
        print(f"plots: warning: {name} is over 100 kB")


def read_table(path):
    """Numbers of a text or CSV table, skipping a header line of names."""
    rows = []
    with open(path) as f:
        for ln in f:
            parts = ln.replace(",", " ").split()
            if not parts:
                continue
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                if rows:
                    sys.exit(f"plots: {path}: unreadable line {ln.strip()[:60]!r}")
    if not rows:
        sys.exit(f"plots: {path} holds no numbers")
    n = len(rows[0])
    if any(len(r) != n for r in rows):
        sys.exit(f"plots: {path}: rows of unequal length (truncated?)")
    return np.array(rows)


def plot_transfer(run, describe, corners, out):
    fig, (a0, a1, a2) = plt.subplots(3, 1, figsize=(7, 7.2), sharex=False)
    src = None
    for c in corners:
        src = need(os.path.join(bench_dir(run, "model", [c], c), "model_transitions.csv"))
        t = read_table(src)
        if t.shape[1] < 4:
            sys.exit(f"plots: {src}: expected the columns k, T_k, dnl, inl")
        k, tk, dnl, inl = t[:, 0], t[:, 1], t[:, 2], t[:, 3]
        # DNL(k) = T(k+1) - T(k) - 1 LSB has no value at the last transition (nan there);
        # a value missing anywhere else is a broken capture
        bad = ~np.isfinite(t)
        bad[-1, 2] = False
        if bad.any():
            sys.exit(f"plots: {src}: non-numeric values at k = "
                     f"{', '.join(f'{x:g}' for x in k[bad.any(axis=1)][:5])}")
        col = COLORS.get(c, None)
        # the transition into code k against k LSB: code = 256 vin where 256 vin is whole,
        # so an ideal converter's T(k) lies in ((k - 1)/256, k/256] (the PRE_RD residue)
        a0.plot(k, tk * 256 - k, color=col, lw=1, label=c)
        wd, wi = dnl[np.nanargmax(np.abs(dnl))], inl[np.argmax(np.abs(inl))]
        a1.plot(k, dnl, color=col, lw=0.8, label=f"{c}: worst {wd:+.3g}")
        a2.plot(k, inl, color=col, lw=0.8, label=f"{c}: worst {wi:+.3g}")
    a0.set_xlabel("code k")
    a0.set_ylabel("256 T(k) - k (LSB)")
    a0.set_title("Model: transfer error, DNL and INL per corner", fontsize=10)
    a1.set_ylabel("DNL (LSB)")
    a2.set_ylabel("INL (LSB)")
    for a, lim in ((a1, 0.5), (a2, 1.0)):
        a.axhline(lim, color="gray", ls=":", lw=0.8)
        a.axhline(-lim, color="gray", ls=":", lw=0.8)
        a.set_xlabel("code k")
    for a in (a0, a1, a2):
        a.grid(alpha=0.3)
    a0.legend(fontsize=7, ncol=5, loc="best")
    a1.legend(fontsize=7, ncol=3, loc="lower center")
    a2.legend(fontsize=7, ncol=3, loc="lower center")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    caption(fig, src, describe, "Model (parameters from each corner's transistors); "
            "dotted: the rows' +-0.5 LSB DNL and +-1 LSB INL")
    save(fig, out)


def phases(t, sel_in, sel_ref, rst):
    """Spans (name, t0, t1) of the sequence, from the select lines (mid supply)."""
    th = 0.5 * max(np.max(sel_ref), np.max(sel_in), np.max(rst), 0.9)
    state = np.where(rst > th, 0, np.where(sel_in > th, 2, np.where(sel_ref > th, 1, 3)))
    edges = np.flatnonzero(np.diff(state)) + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [len(t) - 1]))
    spans, nref = [], 0
    for s, e in zip(starts, ends):
        st = state[s]
        if st == 0:
            name = "reset"
        elif st == 2:
            name = "RUN_UP"
        elif st == 1:
            nref += 1
            name = "PRE_RD" if nref == 1 else "RUN_DOWN"
        else:
            # START (1 clock) and break-before-make gaps also sit on vss
            name = "GND_INT" if nref == 0 and t[e] - t[s] > 5e-6 else "gnd"
        spans.append((name, t[s], t[e]))
    return spans


def plot_wave(run, describe, vin, out):
    d = bench_dir(run, "convert", [f"tt_vin_{vin}", f"tt_tm_0.0_vin_{vin}", f"tt_tm_0_vin_{vin}"])
    src = need(os.path.join(d, "convert_wave.txt"))
    w = read_table(src)
    # wrdata writes the scale once (wr_singlescale, 7 columns) or before each vector (14)
    if w.shape[1] == 14:
        w = w[:, [0, 1, 3, 5, 7, 9, 11, 13]][:, :7]
    if w.shape[1] != 7:
        sys.exit(f"plots: {d}/convert_wave.txt: {w.shape[1]} columns, expected 7 "
                 "(time, out, vg, cmp, sel_in, sel_ref, rst_int)")
    t, vout, vg, cmp, sin, sref, rst = (w[:, i] for i in range(7))
    # the deck starts with cint charged and releases reset at 2.2 us; the conversion starts
    # at the start sample (11 us): plot from 8 us, in IDLE's reset
    keep = t >= 8e-6
    if keep.sum() < 10:
        sys.exit(f"plots: {src}: fewer than 10 points after 8 us")
    t, vout, vg, cmp, sin, sref, rst = (x[keep] for x in (t, vout, vg, cmp, sin, sref, rst))
    tu = t * 1e6
    fig, (ax, ab) = plt.subplots(2, 1, figsize=(7.5, 4.6), sharex=True,
                                 gridspec_kw={"height_ratios": [3, 1]})
    shade = {"reset": "0.85", "GND_INT": "#d8e8f8", "PRE_RD": "#f8e0c8", "RUN_UP": "#d8f0d8",
             "RUN_DOWN": "#f8d8e8", "gnd": "0.95"}
    for name, t0, t1 in phases(t, sin, sref, rst):
        ax.axvspan(t0 * 1e6, t1 * 1e6, color=shade[name], lw=0)
        if name in ("GND_INT", "PRE_RD", "RUN_UP", "RUN_DOWN") and (t1 - t0) > 15e-6:
            ax.text((t0 + t1) * 0.5e6, 0.98, f"{name}\n{(t1 - t0) * 1e6:.0f} us",
                    transform=ax.get_xaxis_transform(), ha="center", va="top", fontsize=7)
    ax.plot(tu, vout, "k", lw=1, label="out (integrator)")
    ax.plot(tu, vg, "tab:blue", lw=0.8, label="vg (virtual ground)")
    ax.axhline(1.125, color="gray", ls=":", lw=0.8, label="vcm 1.125 V (trip)")
    lo, hi = min(vout.min(), vg.min()), max(vout.max(), vg.max())
    ax.set_ylim(lo - 0.06 * (hi - lo) - 0.02, hi + 0.25 * (hi - lo))
    ax.set_xlim(tu[0], tu[-1])
    ax.set_ylabel("voltage (V)")
    ax.set_title(f"Integrator over one conversion at vin = {vin} V, tt, every cell extracted, "
                 "logic in d_cosim", fontsize=9)
    ax.legend(fontsize=7, loc="lower center", ncol=3)
    ax.grid(alpha=0.3)
    ab.plot(tu, cmp, "tab:purple", lw=0.8, label="cmp")
    ab.set_ylabel("cmp (V)")
    ab.set_xlabel("time (us)")
    ab.grid(alpha=0.3)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    caption(fig, src, describe, "Transistors, every cell extracted (bench convert)")
    save(fig, out)


def plot_loop(run, describe, corners, out):
    fig, (am, ap) = plt.subplots(2, 1, figsize=(7, 5.2), sharex=True)
    src = None
    for c in corners:
        src = need(os.path.join(bench_dir(run, "opamp_ac", [c], c), "opamp_ac_loop.txt"))
        t = read_table(src)
        if t.shape[1] < 3:
            sys.exit(f"plots: {src}: expected the columns frequency, dB, deg")
        f, mag, ph = t[:, 0], t[:, 1], t[:, 2]
        i = np.flatnonzero((mag[:-1] > 0) & (mag[1:] <= 0))
        lab = c
        if len(i):
            j = i[0]
            fu = np.interp(0.0, [mag[j + 1], mag[j]], [f[j + 1], f[j]])
            pm = 180 + np.interp(0.0, [mag[j + 1], mag[j]], [ph[j + 1], ph[j]])
            lab = f"{c}: {mag[0]:.0f} dB, {fu / 1e3:.0f} kHz, PM {pm:.0f} deg"
            ap.plot([fu], [pm - 180], "o", color=COLORS.get(c), ms=3)
        am.semilogx(f, mag, color=COLORS.get(c), lw=1, label=lab)
        ap.semilogx(f, ph, color=COLORS.get(c), lw=1)
    am.axhline(0, color="gray", lw=0.6)
    ap.axhline(-120, color="gray", ls=":", lw=0.8)
    ap.text(0.12, -117, "-120 deg: PM 60 deg", fontsize=7, color="gray")
    am.set_ylabel("|T| (dB)")
    ap.set_ylabel("phase of T (deg)")
    ap.set_xlabel("frequency (Hz)")
    am.set_title("Op-amp follower loop gain T, loaded by the comparator and cint's "
                 "bottom plate, core and cint extracted", fontsize=9)
    am.legend(fontsize=7)
    for a in (am, ap):
        a.grid(alpha=0.3, which="both")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    caption(fig, src, describe, "Core and cint extracted (bench opamp_ac)")
    save(fig, out)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", default="build/signoff/rapdual")
    ap.add_argument("--describe", required=True,
                    help="the run, as the captions name it (command and date)")
    ap.add_argument("--model-run")
    ap.add_argument("--wave-run")
    ap.add_argument("--ac-run")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--wave-vin", default="0.75")
    ap.add_argument("--only", default="transfer,wave,loop")
    ap.add_argument("--outdir", default="doc")
    a = ap.parse_args()
    corners = [c for c in a.corners.split(",") if c]
    todo = [x for x in a.only.split(",") if x]
    plt.rcParams.update({"font.size": 8})
    for x in todo:
        if x == "transfer":
            r = a.model_run or a.run
            plot_transfer(r, a.describe, corners,
                          os.path.join(a.outdir, "transfer-inl-dnl.png"))
        elif x == "wave":
            r = a.wave_run or a.run
            plot_wave(r, a.describe, a.wave_vin, os.path.join(a.outdir, "integrator-tt.png"))
        elif x == "loop":
            r = a.ac_run or a.run
            plot_loop(r, a.describe, corners, os.path.join(a.outdir, "opamp-loop.png"))
        else:
            sys.exit(f"plots: unknown plot {x}")


if __name__ == "__main__":
    main()
