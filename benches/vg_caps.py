"""vg_caps: the virtual ground's wiring capacitance in the extracted macro, by the net it couples to.

A command bench of signoff/macro.toml: reads the extracted rapdual_macro in $SIGNOFF_NETLIST
(Magic's extraction, capacitance only, flattened, inner nets named as in the schematic with
'/' as '_') and sums every wiring capacitor with vg at one end. Prints, in fF:
    vg_sub_ff    to vss (the substrate and the grounded rings)
    vg_out_ff    to out (across cint, besides its MIM units)
    vg_clk_ff    to clk, vg_sel_ff to sel_in, sel_gnd and sel_ref, vg_rst_ff to rst_int
    vg_drv_ff    to the switches' logic and the comparator's: inmux's inner nets (all of them
                 gate logic), rstsw's rstb, rsti, and every net inside the comparator (its
                 clock, latch and preamp nodes, counted as switching)
    vg_switching_ff  the sum of clk, sel, rst and drv: every net that steps 0 to vdd
    vg_other_ff  to every other net (the op-amp's own nets, vcm, vdd, the T-switch's middle
                 node), vg_total_ff the sum
The devices' own capacitances (the MIM units, rstsw's and rint's terminals) are the kit
models' and are not in these figures. Exits non-zero when the netlist or vg is missing.
"""
import os
import re
import sys

SWITCHING = {"clk": "clk", "sel_in": "sel", "sel_gnd": "sel", "sel_ref": "sel", "rst_int": "rst"}


def value(tok):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    if not m:
        raise ValueError(tok)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    return float(m.group(1)) * scale[m.group(2).lower()[:1]]


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.exists(path):
        print("vg_caps: $SIGNOFF_NETLIST is missing: run through signoff", file=sys.stderr)
        return 1
    inside, seen = False, False
    sums = {k: 0.0 for k in ("sub", "out", "clk", "sel", "rst", "drv", "other")}
    for line in open(path):
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            inside = t[1] == "rapdual_macro"
            continue
        if t[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not t[0][0] in "cC" or len(t) < 4:
            continue
        a, b = t[1], t[2]
        if "vg" not in (a, b):
            continue
        seen = True
        other = b if a == "vg" else a
        c = value(t[3])
        if other == "vss":
            sums["sub"] += c
        elif other == "out":
            sums["out"] += c
        elif other in SWITCHING:
            sums[SWITCHING[other]] += c
        elif (other.startswith(("xmux_", "xcore_xcmp_"))
              or other in ("xrst_rstb", "xrst_rsti")):
            sums["drv"] += c
        else:
            sums["other"] += c
    if not seen:
        print("vg_caps: no capacitor on vg in rapdual_macro", file=sys.stderr)
        return 1
    for k, v in sums.items():
        print(f"vg_{k}_ff = {v * 1e15:.4g}")
    sw = sums["clk"] + sums["sel"] + sums["rst"] + sums["drv"]
    print(f"vg_switching_ff = {sw * 1e15:.4g}")
    print(f"vg_total_ff = {sum(sums.values()) * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
