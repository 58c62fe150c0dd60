#!/usr/bin/env python3
"""The production trim: N0 taken at tt, used at ss_cold and ff_hot on the same part.

A figure with no row, from the model's draws, after a sign-off run. Run from the project's root:

    python3 tools/production_trim.py [--run build/signoff/rapdual] [--model-run CORNER=DIR ...]
                                     [--repeats 40] [--seed 1]

Reads
  - the op-amp's offset per seed at tt, ss_cold and ff_hot (schematic, mismatch on, 100 seeds):
    the rows on figure opamp_offset.vos_mv in signoff/rapdual.toml and its includes (the locked
    opamp_offset at tt, and rows at ss_cold and ff_hot), their statistic from RUN/spec/values.csv
    and each sample's figure from its run log, RUN/spec/opamp_offset/CORNER_sample_K/run.log
    (values.csv holds each row's statistic, not its samples). Where a corner has no such
    samples, the model bench's own draws at that corner stand in (model_offsets.csv: the same
    deck and seeds), and the output says so;
  - each corner's model: model_params.npz (tables, filter, noise) and model_offsets.csv in the
    model bench's run folder, RUN/spec/model/CORNER/ (or a folder given with --model-run).

A part is a seed K. Its op-amp offset at corner C is the model's own (extracted, mismatch-free)
plus its mismatch there, V_C(K) - mean_K V_C(K) (the seeds' mean is the schematic's own
systematic offset, which the extracted model already holds). Its comparator offset is the
model bench's sample at seeds 1..30 and a draw from that corner's spread above. Each part is
converted `repeats` times with fresh noise: a calibration of 8 noisy test-mode conversions at
tt gives S; then one noisy conversion at 0.25 V and at 0.75 V at ss_cold and at ff_hot, trimmed
with tt's S through the logic's arithmetic. Printed: the share (%) within +-1 of 256 vin
(production trim), beside the same-corner trim and the untrimmed code.
"""
import argparse
import csv
import glob
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import rapdual_model as rm  # noqa: E402

CONFIG = "signoff/rapdual.toml"
FIGURE = "opamp_offset.vos_mv"
CORNERS = ("tt", "ss_cold", "ff_hot")
USED_AT = ("ss_cold", "ff_hot")
VINS = (0.25, 0.75)


def rows_on(path, figure, seen=None):
    """[[spec]] rows of a configuration and its includes that judge `figure`."""
    seen = set() if seen is None else seen
    with open(os.path.join(ROOT, path), "rb") as f:
        cfg = tomllib.load(f)
    out = []
    inc = cfg.get("include")
    for p in ([inc] if isinstance(inc, str) else (inc or [])):
        if p not in seen:
            seen.add(p)
            out += rows_on(p, figure, seen)
    out += [r for r in cfg.get("spec", []) if r.get("figure") == figure]
    return out


def samples_from_run(run, corner):
    """{seed: vos_mv} from the sign-off's sample logs of bench opamp_offset at a corner."""
    got = {}
    for log in glob.glob(os.path.join(run, "spec", "opamp_offset", f"{corner}_sample_*",
                                      "run.log")):
        k = int(re.search(r"_sample_(\d+)", log).group(1))
        m = re.findall(r"^\s*vos_mv\s*=\s*(\S+)", open(log, errors="replace").read(), re.M)
        if len(m) != 1:
            sys.exit(f"production_trim: {log}: {len(m)} 'vos_mv = ' lines, one expected")
        got[k] = float(m[0])
    return got


def model_offsets(folder):
    """(opamp {seed: mV}, comparator {seed: mV}) from a model run's model_offsets.csv."""
    path = os.path.join(folder, "model_offsets.csv")
    if not os.path.exists(path):
        sys.exit(f"production_trim: {path} is missing (run the model bench at that corner)")
    op, cm = {}, {}
    with open(path) as f:
        for row in csv.DictReader(l for l in f if not l.startswith("#")):
            k = int(row["seed"])
            op[k] = float(row["opamp_vos_mv"])
            if row["cmp_vos_mv"].strip():
                cm[k] = float(row["cmp_vos_mv"])
    return op, cm


def statistic(run, row):
    """The row's values from values.csv (its statistic at each corner), for the printout."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.exists(path):
        return []
    with open(path) as f:
        return [(r["where"], r["value"]) for r in csv.DictReader(f) if r["row"] == row]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[1])
    ap.add_argument("--run", default="build/signoff/rapdual")
    ap.add_argument("--model-run", action="append", default=[],
                    help="CORNER=DIR: the model bench's run folder at that corner")
    ap.add_argument("--repeats", type=int, default=40)
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args()
    run = os.path.join(ROOT, a.run) if not os.path.isabs(a.run) else a.run
    mfold = {c: os.path.join(run, "spec", "model", c) for c in CORNERS}
    for item in a.model_run:
        c, _, d = item.partition("=")
        if c not in CORNERS or not d:
            sys.exit(f"production_trim: --model-run {item!r}: CORNER=DIR with CORNER in {CORNERS}")
        mfold[c] = d

    print("# production trim: the model's draws (not transistor runs); N0 at tt, used at "
          "ss_cold and ff_hot")
    rows = rows_on(CONFIG, FIGURE)
    print(f"# rows on {FIGURE}: " + ", ".join(
        f"{r['name']} at {','.join(r.get('corners', ['every corner']))}" for r in rows))
    for r in rows:
        for where, v in statistic(run, r["name"]):
            print(f"#   {r['name']}, {where}: {float(v):.4f} mV")

    models, vos, cmp_ = {}, {}, {}
    for c in CORNERS:
        npz = os.path.join(mfold[c], "model_params.npz")
        if not os.path.exists(npz):
            sys.exit(f"production_trim: {npz} is missing (run the model bench at {c})")
        models[c] = rm.load_params(npz)
        op_m, cm_m = model_offsets(mfold[c])
        op_s = samples_from_run(run, c)
        if op_s:
            src = f"sign-off samples ({len(op_s)}) under {a.run}/spec/opamp_offset"
            common = sorted(set(op_s) & set(op_m))
            if common:
                dmax = max(abs(op_s[k] - op_m[k]) for k in common)
                src += f"; the model bench's draws agree within {dmax:.2g} mV on {len(common)} seeds"
            vos[c] = op_s
        else:
            src = f"no sign-off samples at {c}: the model bench's draws ({mfold[c]})"
            vos[c] = op_m
        cmp_[c] = cm_m
        print(f"# {c}: op-amp offsets from {src}")

    seeds = sorted(set.intersection(*(set(vos[c]) for c in CORNERS)))
    if len(seeds) < 30:
        sys.exit(f"production_trim: only {len(seeds)} seeds at all three corners")
    rng = np.random.default_rng(a.seed)
    z_cmp = rng.standard_normal(len(seeds))
    n, rep = len(seeds), a.repeats
    dv, dc = {}, {}
    for c in CORNERS:
        v = np.array([vos[c][k] for k in seeds]) * 1e-3
        dv[c] = np.repeat(v - v.mean(), rep)
        s_c = models[c][2]["cmp_vos_sigma"]
        m_c = np.array([cmp_[c][k] * 1e-3 if k in cmp_[c] else np.nan for k in seeds])
        have = ~np.isnan(m_c)
        mean_c = np.mean(m_c[have]) if have.any() else 0.0
        dc[c] = np.repeat(np.where(have, m_c - mean_c, z_cmp * s_c), rep)
        print(f"# {c}: op-amp mismatch sigma {np.std(v, ddof=1) * 1e3:.3f} mV over {n} seeds; "
              f"comparator at {int(have.sum())} seeds measured, the rest drawn")

    def noise(c):
        nz = models[c][1]
        nz.rng = rng
        return nz

    def calibrate(c):
        p = models[c][0]
        r = rm.convert(p, np.zeros(n * rep * rm.N_CAL), test_mode=True, detail=True,
                       dvos=np.repeat(dv[c], rm.N_CAL), dvcmp=np.repeat(dc[c], rm.N_CAL),
                       noise=noise(c))
        n2 = r["n2"].reshape(-1, rm.N_CAL)
        bad = np.any(r["error"].reshape(-1, rm.N_CAL) | r["overrange"].reshape(-1, rm.N_CAL),
                     axis=1)
        return np.where(bad, -1, n2.sum(axis=1)), int(bad.sum())

    s_tt, bad_tt = calibrate("tt")
    print(f"# tt calibration: {bad_tt} of {n * rep} abandoned")
    for c in USED_AT:
        p = models[c][0]
        s_same, bad_same = calibrate(c)
        for vin in VINS:
            r = rm.convert(p, np.full(n * rep, vin), detail=True, dvos=dv[c], dvcmp=dc[c],
                           noise=noise(c))
            ok = ~r["error"]
            ideal = 256 * vin
            prod = rm.code_trim(r["code"], r["n2"], s_tt)
            same = rm.code_trim(r["code"], r["n2"], s_same)
            tag = f"{int(round(vin * 100)):03d}_{c}"
            for name, code in (("production_trim", prod), ("same_corner_trim", same),
                               ("untrimmed", r["code"])):
                share = 100.0 * np.mean(ok & (np.abs(code - ideal) <= 1))
                print(f"{name}_{tag} = {share:.2f}")
        print(f"# {c}: same-corner calibration {bad_same} of {n * rep} abandoned")
    print(f"# {n} parts x {rep} noise draws each, numpy seed {a.seed}; shares in % within "
          "+-1 of 256 vin")


if __name__ == "__main__":
    main()
