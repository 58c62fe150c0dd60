#!/usr/bin/env python3
"""Fill the datasheet's results tables from a sign-off run, between their marker comments.

Usage: python3 tools/datasheet_tables.py RUN_DIR [RUN_DIR ...] --describe "RUN"
                                         [--doc doc/datasheet.md]

RUN_DIR is a run's folder, normally the final sign-off run's build/signoff/rapdual (`signoff
run signoff/rapdual.toml`); `signoff sim ... --out DIR` folders serve too, while no sign-off
run exists. Each one's spec/values.csv gives rows' values per corner (the first RUN_DIR that
has a row at a place gives it), and the configuration signoff/rapdual.toml (with its
includes) gives each row's figure, limit, corners and `at`; a value at another `at` (a sim
run with its own --at) is not the row's and is left out. The logic's power is the flow
bench's printed power_uw, taken from a row on flow.power_uw if the configuration has one,
else from the flow's run log (spec/flow/*/*.log) in a RUN_DIR or RUN_DIR.sim.flow.
Tables filled (doc/datasheet.md keeps the text around them):
  DATASHEET-CORNERS  the corners of the locked limits, with RC from the row rc_time_constant
  DATASHEET-RESULTS  every row of the configuration, per corner, with the netlist it judged
  DATASHEET-POWER    power per block at tt
  MACRO-FIGURES      with --macro DIR (a run of signoff/macro.toml): the macro's size, area,
                     its conversion at tt and the virtual ground's coupling by net
  DATASHEET-SILICON  per corner, the model bench's figures that no noiseless transient shows
                     (its model_params.txt in spec/model/CORNER: decision noise and its parts,
                     the offsets' spreads, PRE_RD at 3 sigma, trimmed and untrimmed shares),
                     the tester's windows over the model's draws (tester/model_yield.csv) and,
                     with --production-trim FILE (the output of tools/production_trim.py on the
                     same run), the production trim's shares
A cell of a row that should have run at a corner but has no value in the runs read says
"not run"; a corner that the row leaves out reads "-". The tables are generated: edit this
script, not them.
"""
import argparse
import csv
import glob
import os
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "ff_hot_low"]
# what each corner stresses (words of the specification's corner table, not figures)
STRESSES = {"tt": "",
            "ss_cold": "slowest devices, least headroom, the longest PRE_RD",
            "ff_hot": "most leakage and current, the largest swing",
            "sf_cold": "fast NMOS, slow PMOS: the op-amp pair's headroom",
            "ff_hot_low": "the largest swing at the lowest supply"}


def load_config(path, seen=None):
    """Rows, benches and cells of a sign-off configuration and its includes."""
    seen = seen or set()
    with open(path, "rb") as f:
        cfg = tomllib.load(f)
    out = {"spec": [], "bench": [], "cell": [], "corner": []}
    inc = cfg.get("include")
    for p in ([inc] if isinstance(inc, str) else (inc or [])):
        if p not in seen:
            seen.add(p)
            sub = load_config(p, seen)
            for k in out:
                out[k] += sub[k]
    for k in out:
        out[k] += cfg.get(k, [])
    return out


def netlist_kind(bench, cfg):
    """What a bench's figures judge: model, logic, core extracted or schematic."""
    fixed = {"model": "model", "flow": "logic (routed)", "logic": "logic (RTL bench)"}
    if bench in fixed:
        return fixed[bench]
    b = next((x for x in cfg["bench"] if x["name"] == bench), None)
    if b is None or "deck" not in b:
        return "?"
    drawn = [c["name"] for c in cfg["cell"] if "layout" in c]
    try:
        deck = open(b["deck"]).read()
    except OSError:
        return "?"
    # the cells the deck holds: its instances, and theirs in the parents it includes
    used, texts, seen = set(), [deck], set()
    while texts:
        t = texts.pop()
        used |= {l.split()[-1] for l in t.splitlines() if re.match(r"^\s*x\S+\s", l, re.I)}
        for inc in re.findall(r"^\s*\.include\s+\$ROOT/(netlist/\S+\.spice)", t, re.M):
            if inc not in seen and os.path.exists(inc):
                seen.add(inc)
                texts.append(open(inc).read())
    ext = [c for c in drawn if c in used]
    return f"{', '.join(ext)} extracted" if ext else "schematic"


def fmt(v):
    try:
        x = float(v)
    except (TypeError, ValueError):
        return str(v)
    if x == int(x) and abs(x) < 1e6:
        return str(int(x))
    return f"{x:.4g}"


def limit_text(s):
    lo, hi = s.get("min"), s.get("max")
    u = (" " + s["unit"]) if s.get("unit") else ""
    if lo is not None and hi is not None:
        t = f"{fmt(lo)} .. {fmt(hi)}{u}" if lo != -hi else f"+-{fmt(hi)}{u}"
    elif lo is not None:
        t = f">= {fmt(lo)}{u}"
    else:
        t = f"<= {fmt(hi)}{u}"
    if s.get("statistic"):
        t += f" ({s['statistic']}, {s.get('samples', '')} samples)"
    return t


def at_matches(spec, where):
    """Whether a value's place (e.g. 'tt vin=0.75') lies on its row's own `at` points."""
    at = spec.get("at") or {}
    params = {}
    for x in where.replace(",", " ").split()[1:]:
        if "=" in x:
            k, v = x.split("=", 1)
            params[k] = v
    for k, want in at.items():
        wants = want if isinstance(want, list) else [want]
        if k not in params:
            return False
        try:
            ok = any(abs(float(params[k]) - float(w)) < 1e-12 for w in wants)
        except ValueError:
            ok = params[k] in [str(w) for w in wants]
        if not ok:
            return False
    return True


def read_values(runs, cfg):
    """row -> its values, from the runs in order; a later run never overrides a place."""
    specs = {s["name"]: s for s in cfg["spec"]}
    vals, seen = {}, set()
    for run in runs:
        path = os.path.join(run, "spec", "values.csv")
        if not os.path.exists(path):
            sys.exit(f"datasheet_tables: {path} is missing (a run's folder holds spec/values.csv)")
        here = set()
        with open(path) as f:
            for r in csv.DictReader(f):
                s = specs.get(r["row"])
                key = (r["row"], r["where"])
                if s is None or key in seen or not at_matches(s, r["where"]):
                    continue
                # every value a run gives at a place is kept (a bench may print one figure
                # twice, e.g. the least and the greatest INL, and the row judges both)
                here.add(key)
                vals.setdefault(r["row"], []).append(r)
        seen |= here
    return vals


def corner_of(where):
    w = where.replace(",", " ").split()
    return w[0] if w else ""


def cell(entries):
    """One table cell from a row's values at one corner: several (at, samples) join."""
    if not entries:
        return None
    samp = [e for e in entries if "sample " in e["where"]]
    plain = [e for e in entries if "sample " not in e["where"]]
    parts = []
    # one place printed twice (least and greatest): both, as "least .. greatest"
    if len(plain) > 1 and len({e["where"] for e in plain}) == 1:
        xs = sorted(float(e["value"]) for e in plain if e["value"] != "")
        plain = plain[:1]
        plain[0] = dict(plain[0], value=None, pair=f"{fmt(xs[0])} .. {fmt(xs[-1])}")
    for e in plain:
        extra = " ".join(x for x in e["where"].replace(",", " ").split()[1:] if "=" in x)
        stat = re.search(r"(\w+) of (\d+) samples", e["where"])
        t = e["pair"] if e.get("pair") else fmt(e["value"])
        if stat:
            t += f" ({stat.group(1)}, {stat.group(2)} samples)"
        if extra and len(plain) > 1:
            t += f" ({extra})"
        parts.append(t)
    if samp:
        xs = [float(e["value"]) for e in samp if e["value"] != ""]
        if xs:
            parts.append(f"{fmt(min(xs))} .. {fmt(max(xs))} ({len(xs)} samples)")
    return " / ".join(parts) if parts else None


def results_table(cfg, vals, rows):
    lines = ["| Row | Figure | Limit | Netlist | " + " | ".join(CORNERS) + " |",
             "|---|---|---|---|" + "---|" * len(CORNERS)]
    for s in rows:
        bench = s["figure"].split(".")[0]
        kind = netlist_kind(bench, cfg)
        cs = s.get("corners", CORNERS)
        by = {}
        for r in vals.get(s["name"], []):
            by.setdefault(corner_of(r["where"]), []).append(r)
        cells = []
        for c in CORNERS:
            if c not in cs:
                cells.append("-")
            else:
                cells.append(cell(by.get(c, [])) or "not run")
        name = s["name"] + (" (stretch)" if s.get("stretch") else "")
        about = s.get("about", "").replace("|", "\\|")
        lines.append(f"| {name} | {s['figure']}: {about} | {limit_text(s)} | {kind} | "
                     + " | ".join(cells) + " |")
    return "\n".join(lines)


def logic_power(cfg, vals, runs):
    """(value in uW, source) of the flow bench's power_uw, or (None, why)."""
    for s in cfg["spec"]:
        if s["figure"] == "flow.power_uw" and vals.get(s["name"]):
            r = vals[s["name"]][0]
            return float(r["value"]), f"row {s['name']}"
    for run in runs:
        for root in (run, run.rstrip("/") + ".sim.flow"):
            for log in sorted(glob.glob(os.path.join(root, "spec", "flow", "*", "*.log"))):
                for ln in open(log, errors="replace"):
                    m = re.match(r"^\s*power_uw\s*=\s*([-+0-9.eE]+)\s*$", ln)
                    if m:
                        return float(m.group(1)), f"the flow's log {log}"
    return None, "no flow run in the runs read"


def first(vals, row, corner):
    for r in vals.get(row, []):
        if corner_of(r["where"]) == corner and r["value"] != "" and "sample" not in r["where"]:
            return float(r["value"])
    return None


def corners_table(cfg, vals):
    lines = ["| Corner | Process | vdd (V) | Temperature (C) | res, cap | vcm, vrefp (V) "
             f"| RC (us), rc_value, {netlist_kind('rc_value', cfg)} | Stresses |",
             "|---|---|---|---|---|---|---|---|"]
    for c in cfg["corner"]:
        rc = first(vals, "rc_time_constant", c["name"])
        rc_t = f"{rc:.1f}" if rc is not None else "not run"
        p = c.get("params", {})
        rescap = f"{c.get('res', 'nominal')}, {c.get('cap', 'nominal')}"
        lines.append(f"| {c['name']} | {c['process']} | {fmt(c['vdd'])} | {fmt(c['temp'])} | "
                     f"{rescap} | {fmt(p.get('vcm', ''))}, {fmt(p.get('vrefp', ''))} | {rc_t} | "
                     f"{STRESSES.get(c['name'], '')} |")
    return "\n".join(lines)


def power_table(cfg, vals, runs):
    c = "tt"
    v = next(x["vdd"] for x in cfg["corner"] if x["name"] == c)
    lines = ["| Block | Figure | Netlist | Current (uA) | Power (uW) |", "|---|---|---|---|---|"]
    blocks = [("bias", "bias_supply", "bias_op.bias_supply_ua"),
              ("op-amp", "opamp_supply", "opamp_ol.opamp_supply_ua"),
              ("comparator (clocked at 1 MHz)", "cmp_supply", "cmp_tran.cmp_supply_ua")]
    tot = 0.0
    ok = True
    for name, row, fig in blocks:
        i = first(vals, row, c)
        if i is None:
            lines.append(f"| {name} | {fig} | schematic, block alone | not run | not run |")
            ok = False
        else:
            tot += i * v
            lines.append(f"| {name} | {fig} | schematic, block alone | {fmt(i)} | {i * v:.2f} |")
    lines.append(f"| sum of the three blocks | | | | {f'{tot:.2f}' if ok else 'not run'} |")
    pa = first(vals, "power", c)
    pa_t = f"{pa:.2f}" if pa is not None else "not run"
    lines.append(f"| analog part, converting 0.75 V (blocks, switches, rint, cint) | convert.power_uw "
                 f"| {netlist_kind('convert', cfg)} | | {pa_t} |")
    pl, src = logic_power(cfg, vals, runs)
    pl_t = f"{pl:.2f}" if pl is not None else "not run"
    lines.append(f"| conversion control (logic) | flow.power_uw ({src}) | logic (routed) | | {pl_t} |")
    if pa is not None and pl is not None:
        lines.append(f"| **whole converter** | convert.power_uw + flow.power_uw | | | **{pa + pl:.2f}** (limit 25) |")
    else:
        lines.append("| **whole converter** | convert.power_uw + flow.power_uw | | | not run (limit 25) |")
    return "\n".join(lines)


def model_figures(runs, corner):
    """name -> value from the model bench's model_params.txt at a corner (first run that has it)."""
    for run in runs:
        path = os.path.join(run, "spec", "model", corner, "model_params.txt")
        if os.path.exists(path):
            out = {}
            for ln in open(path):
                m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", ln)
                if m:
                    out[m.group(1)] = float(m.group(2))
            return out, path
    return None, None


def silicon_table(runs, yield_csv, ptrim):
    """The model's silicon-accuracy figures per corner, the tester's rejection, the production trim."""
    figs = {c: model_figures(runs, c)[0] for c in CORNERS}
    rows = [
        ("decision noise, LSB rms (estimate, row decision_noise <= 0.4)", "decision_noise_lsb", "{:.3f}"),
        ("- noise on outf at a decision, uV (estimate)", "decision_outf_uv", "{:.1f}"),
        ("- comparator's own, uV (estimate, cmp_noise)", "decision_cmp_uv", "{:.1f}"),
        ("- one count of ramp, mV", "count_mv", "{:.3f}"),
        ("filter tau, us (core extracted)", "flt_tau_us", "{:.2f}"),
        ("op-amp offset mean / sigma, mV (100 seeds, schematic)", ("opamp_vos_mean_mv", "opamp_vos_sigma_mv"), "{:.3f} / {:.3f}"),
        ("comparator offset mean / sigma, mV (30 seeds, schematic)", ("cmp_vos_mean_mv", "cmp_vos_sigma_mv"), "{:.3f} / {:.3f}"),
        ("PRE_RD at 3 sigma of Vos - Vcmp, clocks (row pre_rd_3sigma <= 71)", "pre_rd_3sigma", "{:.0f}"),
        ("PRE_RD, both offsets at 3 sigma opposite (no row), clocks", "pre_rd_linear_wc", "{:.0f}"),
        ("op-amp \\|mean\\| + 3 sigma that PRE_RD allows at 71 clocks, mV", "pre_rd_budget_opamp_mv", "{:.2f}"),
        ("within +-1 LSB after a same-corner trim, 0 / 0.25 / 0.75 V, % (rows trim_*, >= 99)", ("trim_000", "trim_025", "trim_075"), "{:.2f} / {:.2f} / {:.2f}"),
        ("within +-1 LSB untrimmed (code), 0 / 0.25 / 0.75 V, % (no row)", ("untrim_000", "untrim_025", "untrim_075"), "{:.1f} / {:.1f} / {:.1f}"),
    ]
    lines = ["| Figure (model bench; draws are the model's) | " + " | ".join(CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for label, key, f in rows:
        cells = []
        for c in CORNERS:
            d = figs[c]
            keys = key if isinstance(key, tuple) else (key,)
            if d is None or any(k not in d for k in keys):
                cells.append("not run")
            else:
                cells.append(f.format(*[d[k] for k in keys]))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    # the tester's windows over the model's draws
    ycells, bcells = [], []
    rows_y = []
    if yield_csv and os.path.exists(yield_csv):
        with open(yield_csv) as fh:
            rows_y = list(csv.DictReader(l for l in fh if l.strip() and not l.startswith("#")))
    for c in CORNERS:
        pop = [r for r in rows_y if r["corner"] == c and r["what"] == "population"]
        bad = [r for r in rows_y if r["corner"] == c and r["what"].startswith("bad_")]
        ycells.append(f"{pop[0]['good_rejected']} of {pop[0]['good']} ({float(pop[0]['good_rejected_pct']):.3f} %)"
                      if pop else "not run")
        bcells.append(f"{sum(int(r['bad']) - int(r['bad_passed']) for r in bad)} of "
                      f"{sum(int(r['bad']) for r in bad)}" if bad else "not run")
    lines.append("| tester: good parts its windows reject (model's draws, tester/model_yield.csv) | " + " | ".join(ycells) + " |")
    lines.append("| tester: bad parts rejected, op-amp offset +-10 and +-14 mV (model) | " + " | ".join(bcells) + " |")
    if ptrim:
        vals = {}
        for ln in open(ptrim):
            m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", ln)
            if m:
                vals[m.group(1)] = float(m.group(2))
        cells = []
        for c in CORNERS:
            if c == "tt":
                cells.append("(trim taken here)")
            elif f"production_trim_025_{c}" in vals:
                cells.append(f"{vals[f'production_trim_025_{c}']:.2f} / {vals[f'production_trim_075_{c}']:.2f}")
            else:
                cells.append("-")
        lines.append("| production trim (N0 at tt) within +-1 LSB at 0.25 / 0.75 V, % (no row; "
                     "tools/production_trim.py) | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def macro_table(macro_dir, lef):
    """The macro's figures: its area (the sign-off's), its size (the LEF's SIZE), its rows and
    the virtual ground's wiring capacitance by neighbour (vg_caps' printed figures)."""
    import json
    rep = os.path.join(macro_dir, "report.json")
    if not os.path.exists(rep):
        sys.exit(f"datasheet_tables: {rep} is missing (a run of signoff/macro.toml)")
    r = json.load(open(rep))
    fig = r.get("figures", {})
    size = "not built"
    if os.path.exists(lef):
        m = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", open(lef).read())
        size = f"{float(m.group(1)):.1f} x {float(m.group(2)):.1f} um" if m else "unread"
    def printed(bench, log, names):
        out = {}
        for path in glob.glob(os.path.join(macro_dir, "spec", bench, "*", log)):
            for line in open(path):
                m = re.match(rf"^({names}) = (\S+)", line)
                if m:
                    out[m.group(1)] = m.group(2)
        return out
    vg = printed("vg_caps", "command.log", r"vg_\w+_ff")
    conv = printed("macro_convert", "run.log", "code|n2|pre_rd|power_uw|code_err_lsb")
    def g(d, k):
        return fmt(d[k]) if k in d else "not run"
    lines = ["| Figure | Value |", "|---|---|",
             f"| verdict of signoff/macro.toml | {r.get('verdict', 'unread')} |",
             f"| size (LEF) | {size} |",
             f"| area | {round(fig['rapdual_macro.area_um2']) if 'rapdual_macro.area_um2' in fig else 'not run'} um^2 |",
             f"| wiring capacitance, all nets (extraction) | {round(fig['rapdual_macro.wiring_fF']) if 'rapdual_macro.wiring_fF' in fig else 'not run'} fF |",
             f"| 0.75 V at tt on the extracted macro: code, code - 256 vin, N2, PRE_RD | "
             f"{g(conv, 'code')}, {g(conv, 'code_err_lsb')} LSB, {g(conv, 'n2')}, {g(conv, 'pre_rd')} |",
             f"| power over that conversion (analog) | {g(conv, 'power_uw')} uW |",
             f"| vg's wiring capacitance to vss, to out | {g(vg, 'vg_sub_ff')} fF, {g(vg, 'vg_out_ff')} fF |",
             f"| vg's to clk, the selects, rst_int, the switches' and the comparator's logic | {g(vg, 'vg_clk_ff')}, "
             f"{g(vg, 'vg_sel_ff')}, {g(vg, 'vg_rst_ff')}, {g(vg, 'vg_drv_ff')} fF (row vg_switching_cap: at most 1 fF in all) |",
             f"| vg's to every other net (the op-amp's own, vcm, vdd) | {g(vg, 'vg_other_ff')} fF |"]
    return "\n".join(lines)


def fill(doc, tag, body, note):
    begin, end = f"<!-- {tag} begin -->", f"<!-- {tag} end -->"
    if begin not in doc or end not in doc:
        sys.exit(f"datasheet_tables: markers {begin} / {end} not found")
    a, b = doc.index(begin), doc.index(end)
    return doc[:a] + f"{begin}\n<!-- generated by tools/datasheet_tables.py; do not edit -->\n{note}\n\n{body}\n" + doc[b:]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("runs", nargs="+")
    ap.add_argument("--describe", required=True, help="the runs read: commands and date")
    ap.add_argument("--config", default="signoff/rapdual.toml")
    ap.add_argument("--limits", default="signoff/rapdual.limits.toml",
                    help="the locked rows, tabled first")
    ap.add_argument("--doc", default="doc/datasheet.md")
    ap.add_argument("--yield-csv", default="tester/model_yield.csv",
                    help="the tester's windows over the model's draws")
    ap.add_argument("--macro", default=None,
                    help="a run of signoff/macro.toml (its folder), for the macro's figures")
    ap.add_argument("--macro-lef", default="build/rapdual_macro.lef")
    ap.add_argument("--production-trim", default=None,
                    help="the output of tools/production_trim.py on the same run")
    a = ap.parse_args()
    cfg = load_config(a.config)
    vals = read_values(a.runs, cfg)
    doc = open(a.doc).read()
    note = f"From {a.describe} (" + ", ".join(f"`{r}/spec/values.csv`" for r in a.runs) + ")."
    with open(a.limits, "rb") as f:
        locked = {x["name"] for x in tomllib.load(f).get("spec", [])}
    spec_rows = [x for x in cfg["spec"] if x["name"] in locked]
    own_rows = [x for x in cfg["spec"] if x["name"] not in locked]
    body = ("The specification's rows (locked):\n\n" + results_table(cfg, vals, spec_rows)
            + "\n\nThe project's own rows (block budgets and design margins):\n\n"
            + results_table(cfg, vals, own_rows))
    vtt = next(x["vdd"] for x in cfg["corner"] if x["name"] == "tt")
    doc = fill(doc, "DATASHEET-CORNERS", corners_table(cfg, vals), note)
    doc = fill(doc, "DATASHEET-RESULTS", body, note)
    doc = fill(doc, "DATASHEET-POWER", power_table(cfg, vals, a.runs),
               note + f" At tt ({fmt(vtt)} V, 27 C); block currents times {fmt(vtt)} V.")
    if "<!-- DATASHEET-SILICON begin -->" in doc:
        doc = fill(doc, "DATASHEET-SILICON", silicon_table(a.runs, a.yield_csv, a.production_trim),
                   note + f" The tester's row: `{a.yield_csv}`" + (
                       f"; the production trim: `{a.production_trim}`." if a.production_trim else "."))
    if a.macro:
        doc = fill(doc, "MACRO-FIGURES", macro_table(a.macro, a.macro_lef),
                   f"From {a.describe} (`{a.macro}/report.json` and its logs; the size from "
                   f"`{a.macro_lef}`).")
    open(a.doc, "w").write(doc)
    print(f"datasheet_tables: filled {a.doc} from {', '.join(a.runs)}")


if __name__ == "__main__":
    main()
