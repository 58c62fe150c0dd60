#!/usr/bin/env python3
"""Make tester/windows.csv, the production tester's windows, from runs' corner results.

Usage: python3 tester/make_windows.py RUN_DIR [RUN_DIR ...] --describe "RUN" [--out FILE]

A RUN_DIR is a run's folder: a sign-off run (build/signoff/rapdual after `signoff run
signoff/rapdual.toml`) or a `signoff sim signoff/rapdual.toml convert ... --out DIR` run.
Both leave spec/values.csv (row, where, value, ...) and each conversion's folder
spec/convert/<where, blanks and '=' as '_'>/run.log with the bench's `name = value` lines.
Read from them, per corner:
  v075, v025  the code at vin = 0.75 V and 0.25 V, tm = 0: 256*vin + the value of a row on
              convert.code_err_lsb (the configuration maps rows to figures);
  zero        the test-mode count: `count` printed by a conversion at tm = 1 (any vin). Where
              a corner has none, the run-down count `n2` of its zero-input conversion (vin = 0,
              tm = 0; the sign-off makes one at every corner for conversion_time) stands in,
              and the file says so. The two differ only in the run-up's path to vss (the
              ground switch, or the input switch and the 10 kOhm source at 0 V): about 57 nA
              through some 12 kOhm, 0.7 mV against the 1.125 V run-up, 0.2 count.
The first RUN_DIR that has a point gives it; a tm = 1 count anywhere beats an n2 stand-in.

Window = the corner's figure +- GUARD, cut to the bound the specification allows:
  - v075: code 192 +- 2 (row convert_075, every corner);
  - v025: code 64 +- 2 (row convert_025, at tt). The specification bounds 0.25 V at tt only;
    the tester holds every corner to the same bound, since the error budget (1 count at
    0.75 V, at 448 counts/V of virtual-ground error) scales by 704/448 to 1.6 counts at
    0.25 V, inside it. A corner without a result there gets the bound itself, and says so;
  - zero: count 288 +- 2 (the code rows' +-2 LSB on the raw count).
GUARD = 1 count: the PRE_RD residue (0 <= e < 1 count) carried into the run-down moves the
result by one count for a change of the analog error smaller than one count.
A corner whose own figure lies outside its bound gets no window: the script fails, and so
it does when a corner has no result for v075 or zero.
"""
import argparse
import csv
import os
import re
import sys
import tomllib

GUARD = 1
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "ff_hot_low"]
# point -> (ideal, +-bound, figure, what)
POINTS = {
    "zero": (288, 2, "count", "test-mode count (tm = 1)"),
    "v025": (64, 2, "code", "code at vin = 0.25 V"),
    "v075": (192, 2, "code", "code at vin = 0.75 V"),
}


def load_rows(path, seen=None):
    """[[spec]] rows of a sign-off configuration and its includes: name -> row."""
    seen = seen if seen is not None else set()
    with open(path, "rb") as f:
        cfg = tomllib.load(f)
    rows = {}
    inc = cfg.get("include")
    for p in ([inc] if isinstance(inc, str) else (inc or [])):
        if p not in seen:
            seen.add(p)
            rows.update(load_rows(p, seen))
    for s in cfg.get("spec", []):
        rows[s["name"]] = s
    return rows


def parse_where(where):
    """'tt tm=1.0 vin=0.5' -> ('tt', {'tm': 1.0, 'vin': 0.5}); None for samples, statistics."""
    if "sample" in where or "," in where:
        return None
    parts = where.split()
    if not parts:
        return None
    params = {}
    for p in parts[1:]:
        if "=" not in p:
            return None
        k, v = p.split("=", 1)
        try:
            params[k] = float(v)
        except ValueError:
            return None
    return parts[0], params


def log_figures(path):
    """`name = value` lines of a run's log (ngspice's print), the last of each name."""
    figs = {}
    with open(path, errors="replace") as f:
        for ln in f:
            m = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", ln)
            if m:
                figs[m.group(1)] = float(m.group(2))
    return figs


def gather(run, rows):
    """{(corner, point): (value, source, stand_in)} from one run folder."""
    vals = os.path.join(run, "spec", "values.csv")
    if not os.path.exists(vals):
        sys.exit(f"make_windows: {vals} is missing (a run's folder holds spec/values.csv)")
    got, runs = {}, {}
    with open(vals) as f:
        for r in csv.DictReader(f):
            spec = rows.get(r["row"])
            w = parse_where(r["where"])
            if spec is None or w is None or not spec["figure"].startswith("convert."):
                continue
            corner, params = w
            runs[r["where"]] = (corner, params)
            vin, tm = params.get("vin"), params.get("tm", 0.0)
            if (spec["figure"] == "convert.code_err_lsb" and tm == 0 and vin in (0.25, 0.75)
                    and r["value"] not in ("", None)):
                point = "v025" if vin == 0.25 else "v075"
                got.setdefault((corner, point), (256 * vin + float(r["value"]),
                                                 f"convert.code_err_lsb at {r['where']}", False))
    # the count in test mode, or n2 at zero input, from each conversion's own log
    for where, (corner, params) in sorted(runs.items()):
        tm, vin = params.get("tm", 0.0), params.get("vin")
        if tm != 1 and vin != 0:
            continue
        log = os.path.join(run, "spec", "convert", where.replace(" ", "_").replace("=", "_"),
                           "run.log")
        if not os.path.exists(log):
            sys.exit(f"make_windows: {log} is missing (the conversion at {where})")
        figs = log_figures(log)
        if tm == 1:
            if "count" not in figs:
                sys.exit(f"make_windows: {log}: a test-mode conversion that prints no count")
            got[(corner, "zero")] = (figs["count"], f"count at {where}", False)
        elif (corner, "zero") not in got:
            if "n2" not in figs:
                sys.exit(f"make_windows: {log}: a zero-input conversion that prints no n2")
            got[(corner, "zero")] = (figs["n2"], f"n2 at {where} (stand-in: tm = 0, vin = 0)",
                                     True)
    return got


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("runs", nargs="+")
    ap.add_argument("--config", default="signoff/rapdual.toml")
    ap.add_argument("--describe", required=True, help="the runs read: commands and date")
    ap.add_argument("--out", default="tester/windows.csv")
    ap.add_argument("--corners", default=",".join(CORNERS))
    a = ap.parse_args()
    corners = [c for c in a.corners.split(",") if c]
    rows = load_rows(a.config)
    got = {}
    for run in a.runs:
        for k, (v, src, stand_in) in gather(run, rows).items():
            old = got.get(k)
            if old is None or (old[2] and not stand_in):
                got[k] = (v, f"{run}: {src}", stand_in)

    out, bad = [], []
    for corner in corners:
        for point, (ideal, bound, fig, what) in POINTS.items():
            lo_b, hi_b = ideal - bound, ideal + bound
            if (corner, point) in got:
                v, src, stand_in = got[(corner, point)]
                if not lo_b <= v <= hi_b:
                    bad.append(f"{corner} {point}: {v:g} outside {lo_b}..{hi_b} ({src})")
                    continue
                lo, hi = max(lo_b, v - GUARD), min(hi_b, v + GUARD)
                note = f"result {v:g} +-{GUARD}, cut to {lo_b}..{hi_b}"
                if stand_in:
                    note += "; n2 at zero input stands in for the test-mode count"
                ref = f"{v:g}"
            elif point == "v025":
                lo, hi, src, ref = lo_b, hi_b, "no result in the runs read", ""
                note = f"the bound {lo_b}..{hi_b} itself: no result at this corner"
            else:
                sys.exit(f"make_windows: no {what} for {corner} in {', '.join(a.runs)}")
            out.append({"corner": corner, "point": point, "figure": fig, "lo": f"{lo:g}",
                        "hi": f"{hi:g}", "result": ref, "note": note, "source": src})
    if bad:
        sys.exit("make_windows: no window where a corner's own result breaks its bound:\n  "
                 + "\n  ".join(bad))
    with open(a.out, "w", newline="") as f:
        f.write("# generated by tester/make_windows.py; do not edit. Rerun it after a new "
                "sign-off run (see its docstring).\n")
        f.write(f"# corner results from: {a.describe} ({', '.join(a.runs)})\n")
        f.write(f"# window = corner result +-{GUARD} count (guard band: the PRE_RD residue), cut "
                "to the specification's +-2 about the ideal (count 288, codes 64 and 192)\n")
        wr = csv.DictWriter(f, fieldnames=list(out[0]))
        wr.writeheader()
        wr.writerows(out)
    print(f"make_windows: {len(out)} windows written to {a.out}")


if __name__ == "__main__":
    main()
