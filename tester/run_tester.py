#!/usr/bin/env python3
"""Rapdual production tester, replayed on transistors at each sign-off corner.

Per corner, the production sequence, one run of benches/trim.sp (extracted core, logic in
d_cosim, vin through 10 kOhm) with no mismatch:
  zero  a calibration: 8 test-mode conversions; cal_n0, the mean of their counts;
  v025  vin = 0.25 V: code_trim (code and count beside it);
  v075  vin = 0.75 V: code_trim.

    signoff sim signoff/rapdual.toml trim --corner C --samples 0 -j 1 --out build/tester/C

Each point is judged against its window in tester/windows.csv (tester/make_windows.py: the zero
count from the op-amp offset's spread and the decision noise of 8 averaged conversions, the
codes against the specification's +-2 LSB on code_trim). A point passes only if signoff sim
exits 0, the bench prints the figure and flags no error, and the figure lies in its window;
anything else (no figure, a crash, no window) fails, with its reason.

The report also gives, from tester/model_yield.csv, the share of good parts that the same
windows reject over the model's draws at each corner (not transistor runs), and the bad parts
(op-amp offsets of +-10 and +-14 mV) they reject.

Writes build/tester/tester_report.md and .csv and build/tester/<C>.log (the command and its
output). Exit status 0 only if every point passed.

Usage (from the project's root; `make tester` runs it):
    python3 tester/run_tester.py [--windows tester/windows.csv] [--corners tt,ss_cold]
                                 [--jobs 2] [--out build/tester]
A run of trim.sp is a 5.3 ms transient: about 25 minutes at tt, longer at ss_cold.
"""
import argparse
import csv
import glob
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

CONFIG = "signoff/rapdual.toml"
OUT = "build/tester"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "ff_hot_low"]
# point -> (figure judged, ideal, figures printed beside it)
POINTS = {
    "zero": ("cal_n0", 288, ("cal_count_min", "cal_count_max", "vg_vos_mv")),
    "v025": ("code_trim_1", 64, ("code_1", "count_1")),
    "v075": ("code_trim_2", 192, ("code_2", "count_2")),
}
ORDER = ["zero", "v025", "v075"]
FIGURE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$")


def read_csv(path):
    with open(path) as f:
        return list(csv.DictReader(l for l in f if l.strip() and not l.startswith("#")))


def read_windows(path):
    win = {}
    for row in read_csv(path):
        for k in ("corner", "point", "lo", "hi"):
            if not row.get(k):
                sys.exit(f"tester: {path}: a row without {k}: {row}")
        win[(row["corner"], row["point"])] = row
    if not win:
        sys.exit(f"tester: {path} holds no windows")
    return win


def run_corner(corner):
    out = f"{OUT}/{corner}"
    cmd = ["signoff", "sim", CONFIG, "trim", "--corner", corner, "--samples", "0", "-j", "1",
           "--out", out]
    shutil.rmtree(out, ignore_errors=True)  # no figure of an earlier run can be read
    t0 = time.time()
    try:
        p = subprocess.run(cmd, capture_output=True, text=True)
        rc, text = p.returncode, p.stdout + p.stderr
    except OSError as e:
        rc, text = -1, f"could not start: {e}"
    dt = time.time() - t0
    with open(f"{OUT}/{corner}.log", "w") as f:
        f.write("$ " + " ".join(cmd) + "\n" + text + f"\nexit {rc}, {dt:.0f} s\n")
    logs = glob.glob(os.path.join(out, "spec", "trim", "*", "run.log"))
    figs, log = None, ""
    if len(logs) == 1:
        log = open(logs[0], errors="replace").read()
        figs = {}
        for ln in log.splitlines():
            m = FIGURE.match(ln.strip())
            if m:
                figs[m.group(1)] = float(m.group(2))
    return {"corner": corner, "cmd": " ".join(cmd), "rc": rc, "seconds": dt, "figures": figs,
            "why_none": f"{len(logs)} run logs under {out}/spec/trim (expected 1)",
            "says": [l.strip() for l in log.splitlines() if l.startswith("trim: ")
                     and "calibration conversion" not in l],
            "tail": text.strip().splitlines()[-2:]}


def judge(res, point, win):
    fig, ideal, beside = POINTS[point]
    row = {"corner": res["corner"], "point": point, "figure": fig, "ideal": ideal, "value": "",
           "lo": "", "hi": "", "verdict": "FAIL", "why": "", "seconds": f"{res['seconds']:.0f}",
           "also": ""}
    w = win.get((res["corner"], point))
    figs = res["figures"] or {}
    row["also"] = " ".join(f"{k}={figs[k]:g}" for k in beside if k in figs)
    why = []
    if w is None:
        why.append("no window in the windows file")
    else:
        row["lo"], row["hi"] = w["lo"], w["hi"]
    if res["rc"] != 0:
        why.append(f"signoff sim exit {res['rc']} ({' | '.join(res['tail'])})")
    if res["figures"] is None:
        why.append(f"no figures: {res['why_none']}")
    elif fig not in figs:
        why.append(f"{fig} not printed" + (f" ({'; '.join(res['says'])})" if res["says"] else ""))
    if w is not None and fig in figs:
        v = figs[fig]
        row["value"] = f"{v:g}"
        if not float(w["lo"]) <= v <= float(w["hi"]):
            why.append(f"{fig} {v:g} outside {w['lo']}..{w['hi']}")
    if not why:
        row["verdict"] = "pass"
    row["why"] = "; ".join(why)
    return row


def main():
    global OUT
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--windows", default="tester/windows.csv")
    ap.add_argument("--yield", dest="yld", default="tester/model_yield.csv")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--jobs", type=int, default=2, help="corners at a time (default 2)")
    ap.add_argument("--out", default=OUT, help="folder for the runs and the report")
    a = ap.parse_args()
    OUT = a.out
    corners = [c for c in a.corners.split(",") if c]
    for need in ("build/rapdual_cosim", "build/core.gds", a.windows, a.yld):
        if not os.path.exists(need):
            sys.exit(f"tester: {need} is missing (make build/rapdual_cosim build/core.gds; "
                     f"windows and yield: python3 tester/make_windows.py)")
    win = read_windows(a.windows)
    yld = read_csv(a.yld)
    os.makedirs(OUT, exist_ok=True)
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        results = list(ex.map(run_corner, corners))
    total = time.time() - t0
    rows = [judge(r, pt, win) for r in results for pt in ORDER]
    nfail = sum(r["verdict"] != "pass" for r in rows)
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(t0))
    head = (f"tester/run_tester.py, started {stamp}: {len(corners)} corner(s), {len(rows)} "
            f"points, {len(rows) - nfail} passed, {nfail} failed; run time {total:.0f} s with "
            f"{a.jobs} corner(s) at a time; windows from {a.windows}")
    cols = ["corner", "point", "figure", "ideal", "value", "lo", "hi", "verdict", "why",
            "seconds", "also"]
    with open(f"{OUT}/tester_report.csv", "w", newline="") as f:
        f.write(f"# generated by {head}\n")
        wr = csv.DictWriter(f, fieldnames=cols)
        wr.writeheader()
        wr.writerows(rows)
    with open(f"{OUT}/tester_report.md", "w") as f:
        f.write("# Rapdual tester report\n\n")
        f.write(f"Generated by {head}.\n\n")
        f.write("## On transistors (benches/trim.sp, no mismatch)\n\n")
        f.write("| corner | point | figure | ideal | value | window | verdict | why | s | also printed |\n")
        f.write("|---|---|---|---|---|---|---|---|---|---|\n")
        for r in rows:
            f.write(f"| {r['corner']} | {r['point']} | {r['figure']} | {r['ideal']} | {r['value']} "
                    f"| {r['lo']}..{r['hi']} | {r['verdict']} | {r['why']} | {r['seconds']} "
                    f"| {r['also']} |\n")
        f.write("\n## The same windows over the model's draws (not transistor runs)\n\n")
        f.write(f"From {a.yld}: good parts (calibration completes, no error, code_trim within "
                "+-2 LSB at 0.25 and 0.75 V, op-amp offset within 7 mV) that the windows "
                "reject, and bad parts (op-amp offsets well past 7 mV).\n\n")
        f.write("| corner | parts | n | good | good rejected | share, % | bad | bad passed | note |\n")
        f.write("|---|---|---|---|---|---|---|---|---|\n")
        for y in yld:
            f.write(f"| {y['corner']} | {y['what']} | {y['n']} | {y['good']} | {y['good_rejected']} | "
                    f"{y['good_rejected_pct']} | {y['bad']} | {y['bad_passed']} | {y['note']} |\n")
        f.write("\nCommands (output in build/tester/C.log):\n\n")
        for r in results:
            f.write(f"    {r['cmd']}\n")
    for r in rows:
        print(f"tester {r['corner']:<10} {r['point']:<4} {r['figure']:<11} = "
              f"{r['value'] or '-':>7}  window {r['lo'] or '?'}..{r['hi'] or '?'}  "
              f"{r['verdict']}" + (f"  ({r['why']})" if r["why"] else ""))
    for y in yld:
        if y["what"] == "population":
            print(f"tester model {y['corner']:<10} good parts rejected {y['good_rejected']} of "
                  f"{y['good']} ({y['good_rejected_pct']} %)")
    print(f"tester: {len(rows) - nfail} passed, {nfail} failed; run time {total:.0f} s; "
          f"report {OUT}/tester_report.md")
    sys.exit(1 if nfail else 0)


if __name__ == "__main__":
    main()
