"""model: the Rapdual model's bench, one sign-off corner per run.

Simulates this corner's blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted core
with the comparator's input filter, the inmux, rstsw, rint and cint schematics, and the bias,
opamp and comparator schematics for the mismatch decks), takes every model parameter from those
runs, sweeps every code of the model for its transition levels, and runs one transistor
conversion (benches/convert.sp, logic in d_cosim) at 0.75 V to compare. Decks and data go to
$SIGNOFF_DIR.

Decks (ngspice -b, one thread each; the conversion runs beside the others, two at a time):
    opamp_dc      core: follower with a source vx from vg to out, swept: out(vx), vg(vx),
                  the op-amp's offset and DC gain; then an ac run at vx = 0: the filter's tau
                  from the phase of v(xc.outf)/v(out) at 1 kHz (tau = -phase/(2 pi f))
    passives      inmux + rint: current into vg (held at vcm) against vin for each selected
                  channel, vin through 10 kOhm; rint alone (R); cint at 1 kHz (C);
                  rstsw open: leakage into vg against out
    comparator    core + cint: the integrator run down and up again at the run-down slope
                  through the comparator's trip, eight times at eighths of a clock apart. The
                  trip level at the falling edges is read twice: against the model's outf
                  (the op-amp table's out at the state vx = out - vg, through the filter's
                  tau, so that the clocked kickback's share at the decision is in it and the
                  lag is counted once, by the model's filter) and against v(xc.outf) itself
                  (the frame of convert's own outf); and the falling edge to cmp delay
    reset_inj     core + rstsw + cint + rint + inmux (GND): the sequence's START, RESET and
                  GND_INT; vx = out - vg extrapolated back to the edge where the switch opens
    mux_inj       inmux + rint, vg at vcm: the charge into vg at each channel change beyond
                  the steady currents, at vin = 0, 0.5 and 1.0 V
    noise         core + cint + rint + inmux (GND), clock held high, .noise at out with a
                  current into vg as the input: the integrator's input current noise
    noise_outf    the same, .noise at v(xc.outf): the noise on the comparator's input (the
                  op-amp's through the filter, the filter resistor's own kT/C)
    cmp_noise     benches/cmp_noise.sp as it stands, with this corner's header and netlist:
                  cmp_noise_uv, the comparator's own input-referred noise (an estimate)
    opamp_mm_K    bias + opamp schematic as benches/opamp_offset.sp, mismatch on, seed K =
                  1..100 (the sign-off's samples' seeds): the op-amp's offset
    cmp_mm_K      bias + comparator schematic as benches/cmp_offset.sp, mismatch on, seed
                  K = 1..30, its ramp cut to vcm +- 4.5 mV (the same 0.25 mV steps on the same
                  lattice from the same 4 us start; a seed whose trip lies outside is run again
                  on the whole +- 15 mV ramp). At tt 29 of the 30 seeds read as the sign-off's
                  samples; seed 19 reads 0.25 mV higher (its trip 20 us into the cut ramp,
                  60 us into the whole: note "Model: silicon accuracy")
    convert       benches/convert.sp as it stands, with this corner's header and netlist,
                  at vin = 0.75 V

Figures from the model (prints `name = number` lines):
    inl_lsb, dnl_lsb   printed twice each: the least, then the greatest INL and DNL, so that
                       the rows judge both ends; inl_min_lsb, inl_max_lsb, dnl_min_lsb,
                       dnl_max_lsb beside them, and missing_codes
    vs_transistors_lsb model code minus transistor code at 0.75 V
    decision_noise_lsb an ESTIMATE of the code's rms noise from the two decisions of a
                       conversion at 0.75 V: the comparator's own (cmp_noise_uv, independent at
                       each decision), the noise on outf (its spectrum S_w, the outf .noise less
                       the part that the white input current makes, weighed by the two trips'
                       difference |1 - exp(-j w T)|^2 with T = 128 + N2 counts between them),
                       and the input current's charge over the run-up and run-down, over one
                       count of ramp s = (run-down slope) x 1 us:
                           sigma^2 = (2 v_cmp^2 + int S_w |1 - exp(-j w T)|^2 df) / s^2
                                     + s_i^2 T / 2 / (i_ref T_clk)^2
                       Its parts: decision_outf_uv (outf's share at one decision, half the
                       weighed variance), decision_cmp_uv, decision_current_counts
    opamp_vos_mean_mv, opamp_vos_sigma_mv, cmp_vos_mean_mv, cmp_vos_sigma_mv
                       the offsets over the seeds, schematic, at this corner
    pre_rd_3sigma      the model's PRE_RD (filter lag in it) with Vos - Vcmp moved from the
                       model's own (extracted, mismatch-free) value by +- 3 sqrt(sigma_os^2 +
                       sigma_cmp^2), the longer; each offset moved by its share of the
                       difference (the most likely point at that distance). Beside it
                       pre_rd_linear_wc (each offset at its own 3 sigma, opposite signs) and
                       pre_rd_budget_opamp_mv (the op-amp's |mean| + 3 sigma that would bring
                       pre_rd_3sigma to 71 clocks with this comparator spread)
    trim_000, trim_025, trim_075
                       THE MODEL'S DRAWS: the share (%) of 4000 parts (numpy seed 1) with
                       |code_trim - 256 vin| <= 1 at 0, 0.25 and 0.75 V, each part with an
                       op-amp and a comparator offset drawn from this corner's spreads about the
                       model's own values, decision noise on every conversion, the trim from 8
                       noisy test-mode conversions through the logic's arithmetic; beside them
                       untrim_000, untrim_025, untrim_075 (|code - 256 vin| <= 1)
    model_trip_pre_rd, model_trip_run_down
                       each trip as a fractional count (rapdual_model: the ramp's crossing of the
                       comparator's trip level, interpolated linearly between the falling edges
                       around it: trip = N - 1 + u_(N-1)/(u_(N-1) - u_N), u_j the comparator's
                       input less its trip level at the phase's j-th falling edge), model minus
                       transistors at 0.75 V; the model in its frame (its outf, its trip level),
                       the transistors in theirs (v(xdut.xcore.outf) from convert's meas lines,
                       the trip level read on v(xc.outf) in the comparator deck)
    model_runup_vx     out - vg at the rising edge that ends RUN_UP, model minus transistors, in
                       counts of the run-down slope
and the extracted parameters. Writes model_transitions.csv, model_params.txt,
model_offsets.csv (seed, opamp_vos_mv, cmp_vos_mv) and model_params.npz (the model's tables,
noise and offset spreads, for tools/production_trim.py and tester/make_windows.py) into
$SIGNOFF_DIR. Exits non-zero if a simulation fails or
a figure can't be read, and if the mismatch draws show no spread.
"""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import inldnl                      # noqa: E402
import rapdual_model as rm         # noqa: E402

VIN_CHECK = 0.75                   # the transistor conversion's input
SRC_R = 10e3                       # the source impedance of convert's vin


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run through signoff (command bench)")
    return v


def deck_text(title, body, control):
    return (f"* {title}\n* generated by model/bench.py\n"
            f".include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"
            f".include {ROOT}/netlist/rint_tc.spice\n"
            f"{body}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"{control}\n.endc\n.end\n")


def start(name, text):
    d = env("SIGNOFF_DIR")
    path = os.path.join(d, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log = open(os.path.join(d, name + ".log"), "w")
    p = subprocess.Popen(["ngspice", "-b", path], stdout=log, stderr=subprocess.STDOUT,
                         cwd=d)
    return (name, p, log, time.time())


def finish(job, quiet=False):
    name, p, log, t0 = job
    rc = p.wait()
    log.close()
    text = open(log.name).read()
    if not quiet or rc != 0:
        print(f"# {name}: ngspice exit {rc}, {time.time() - t0:.0f} s")
    if rc != 0:
        raise BenchError(f"{name}: ngspice exited {rc} (see {log.name})")
    for line in text.splitlines():
        low = line.lower()
        if ("error" in low and "no error" not in low) or "failed" in low \
                or "singular" in low or "aborted" in low or "timestep too small" in low:
            raise BenchError(f"{name}: ngspice says {line.strip()!r} (see {log.name})")
    return text


def run(name, text, quiet=False):
    return finish(start(name, text), quiet)


def read_table(name, ncol=None, nrow=None):
    """A wrdata file (with vector names) as a dict of columns."""
    path = os.path.join(env("SIGNOFF_DIR"), name)
    if not os.path.exists(path):
        raise BenchError(f"{path} was not written")
    with open(path) as f:
        head = f.readline().split()
        rows = [l.split() for l in f if l.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise BenchError(f"{path}: a row is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(head):
        raise BenchError(f"{path}: {len(head)} names but rows of another width")
    if nrow is not None and data.shape[0] != nrow:
        raise BenchError(f"{path}: {data.shape[0]} rows, {nrow} expected")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    return {h: data[:, i] for i, h in enumerate(head)}


def num(text, name):
    """The last 'name = number' line of an ngspice log."""
    m = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not m:
        raise BenchError(f"no '{name} = ' line")
    text_v = m[-1]
    # a value from a complex plot prints as "real,imaginary": only a real one is a figure
    parts = text_v.split(",")
    try:
        v = float(parts[0])
        if len(parts) == 2 and float(parts[1]) != 0.0:
            raise BenchError(f"'{name} = {text_v}' is complex")
        if len(parts) > 2:
            raise ValueError
    except ValueError:
        raise BenchError(f"'{name} = {text_v}' is not a number") from None
    if not math.isfinite(v):
        raise BenchError(f"'{name} = {m[-1]}' is not finite")
    return v


def num_or_nan(text, name):
    """As num(), for a figure that is only reported: nan where it isn't printed."""
    try:
        return num(text, name)
    except BenchError:
        return float("nan")



# ---------------------------------------------------------------------------------------------
# decks

def deck_opamp_dc():
    body = """
* the extracted core as a follower with vx from vg to out: out - vg = vx
vdd  vdd 0 {vdd}
vss  vss 0 0
vvcm vcm 0 {vcm}
vclk clk 0 0
xc   vdd vss vcm vg out clk cmp core
vx   out vg dc 0 ac 1
.option reltol=1e-6 vntol=1e-10 abstol=1e-15
"""
    control = """
dc vx -0.4 1.2 0.005
let dvg = v(vg) - @vvcm[dc]
let vxs = v(out) - v(vg)
wrdata opamp_dc.dat vxs dvg
* the comparator's filter: outf against out at 1 kHz, vx = 0 (out = vg + vx follows vx)
ac lin 1 1k 1k
let hf = v(xc.outf)/v(out)
let tau_f = -ph(hf)/(2*pi*1e3)
let hf_mag = mag(hf)
echo "flt_tau_s = $&tau_f"
echo "flt_mag_1k = $&hf_mag"
"""
    return deck_text("model: op-amp DC transfer and the comparator's filter (core extracted)",
                     body, control)

# vin sweep for the channel tables: 5 mV steps over the model's sweep and some way past it
VIN_LO, VIN_HI, VIN_STEP = -0.1, 1.2, 0.005


def deck_passives():
    body = f"""
vdd  vdd 0 {{vdd}}
vss  vss 0 0
vref vrefp 0 {{vrefp}}
vhi  hi 0 {{vdd}}
vlo  lo 0 0
* vin through the source impedance, one instance of inmux + rint for each selected channel
vvin vins 0 0
rsi  vins vin_i {SRC_R:g}
rsg  vins vin_g {SRC_R:g}
rsr  vins vin_r {SRC_R:g}
xmi  vdd vss vin_i vrefp hi lo lo rfar_i inmux
xmg  vdd vss vin_g vrefp lo hi lo rfar_g inmux
xmr  vdd vss vin_r vrefp lo lo hi rfar_r inmux
xri  rfar_i gi vss rint_tc
xrg  rfar_g gg vss rint_tc
xrr  rfar_r gr vss rint_tc
vgi  gi 0 {{vcm}}
vgg  gg 0 {{vcm}}
vgr  gr 0 {{vcm}}
* rint alone: far end at 0 V, vg at vcm
xr0  far0 g0 vss rint_tc
vf0  far0 0 0
vg0  g0 0 {{vcm}}
* cint: top plate 1 V ac, bottom plate (out) at 1.2 V
vtop top 0 dc {{vcm}} ac 1
vbot bot 0 1.2
xc   top bot vss cint
* rstsw open: vg held at vcm, out swept
vgl  gl 0 {{vcm}}
vol  ol 0 1.2
xs   vdd vss gl ol vcm lo rstsw
vvcm vcm 0 {{vcm}}
.option reltol=1e-6 abstol=1e-16 vntol=1e-10
"""
    control = f"""
op
let vfar_check = v(rfar_i)
* current into vg from rint or the switch = the current into the holding source's + node
let r0 = @vvcm[dc]/abs(i(vg0))
echo "rint_ohm = $&r0"
ac lin 1 1k 1k
let cf = abs(i(vtop))/(2*pi*1e3)
echo "cint_f = $&cf"
dc vvin {VIN_LO} {VIN_HI} {VIN_STEP}
let i_in = i(vgi)
let i_gnd = i(vgg)
let i_ref = i(vgr)
let vrf_i = v(rfar_i)
let vrf_g = v(rfar_g)
let vrf_r = v(rfar_r)
wrdata channels.dat i_in i_gnd i_ref vrf_i vrf_g vrf_r
dc vol 0.9 1.75 0.01
let i_leak = i(vgl)
wrdata leak.dat i_leak
"""
    return deck_text("model: channels, rint, cint, reset-switch leakage (schematics)",
                     body, control)


def deck_comparator(slope, c_int, vcm, tau):
    """The integrator (core + cint, a current source at vg) runs down through the trip at the
    run-down slope and back up at the same slope, eight times; each run starts an eighth of a
    clock later relative to the clock. slope in V/s (out falling), tau the filter's (s).
    out swings vcm +- amp with amp = 3 mV + 1.5 x the filter's lag (slope x tau), so that outf,
    which trails out by that lag, starts each run-down above the trip and ends it below, by
    at least 3 mV - lag/2 - |trip| either way."""
    lag = slope * tau
    amp = 3e-3 + 1.5 * lag                           # out from vcm + amp to vcm - amp
    t_down = 2 * amp / slope
    period = math.ceil(2 * t_down * 1e6) * 1e-6 + 0.125e-6
    t_up = period - t_down
    i_dn = slope * c_int                            # out falls: current into vg
    i_up = -i_dn * t_down / t_up
    t0 = 4e-6                                        # settle
    pts = [(0.0, 0.0), (t0, 0.0)]
    t = t0
    for _ in range(8):
        pts += [(t + 1e-9, i_dn), (t + t_down, i_dn), (t + t_down + 1e-9, i_up),
                (t + period, i_up)]
        t += period
    pts.append((t + 1e-9, 0.0))
    tstop = t + 1e-6
    pwl = " ".join(f"{a:.10e} {b:.10e}" for a, b in pts)
    body = f"""
vdd  vdd 0 {{vdd}}
vss  vss 0 0
vvcm vcm 0 {{vcm}}
* the clock as in convert: 1 MHz, 3 ns edges through 1 kOhm, rising at k us
vclk clks 0 pulse(0 {{vdd}} 0 3n 3n 0.497u 1u)
rclk clks clk 1k
xc   vdd vss vcm vg out clk cmp core
xci  vg out vss cint
* the run-down current into vg (and back up)
iramp 0 vg pwl({pwl})
.ic v(out)={vcm + amp:.6f} v(vg)={vcm:.6f} v(xc.outf)={vcm + amp:.6f}
.save v(out) v(cmp) v(clks) v(vg) v(xc.outf)
"""
    control = f"""
option method=gear trtol=1
tran 20n {tstop:.9e} 0 50n
wrdata comparator.dat v(out) v(vg) v(cmp) v(clks) v(xc.outf)
"""
    meta = dict(t0=t0, period=period, t_down=t_down, n=8, amp=amp, tstop=tstop)
    return deck_text("model: comparator trip at the run-down slope (core extracted)", body,
                     control), meta


RST_T_OPEN = 8e-6          # the edge that starts GND_INT in the reset deck


def deck_reset_inj():
    body = """
vdd  vdd 0 {vdd}
vss  vss 0 0
vvcm vcm 0 {vcm}
vref vrefp 0 {vrefp}
vvin vin 0 0
vhi  hi 0 {vdd}
vlo  lo 0 0
vclk clks 0 pulse(0 {vdd} 0 3n 3n 0.497u 1u)
rclk clks clk 1k
* reset as the logic drives it: closed (IDLE) to 5 us, START open 5..6 us, RESET closed
* 6..8 us, GND_INT open from 8 us; each edge 2 ns after the clock's, 1 ns long
vrst rst 0 pwl(0 {vdd} 5.002u {vdd} 5.003u 0 6.002u 0 6.003u {vdd} 8.002u {vdd} 8.003u 0)
xc   vdd vss vcm vg out clk cmp core
xm   vdd vss vin vrefp lo hi lo rfar inmux
xr   rfar vg vss rint_tc
xci  vg out vss cint
xs   vdd vss vg out vcm rst rstsw
.ic v(out)={vcm} v(vg)={vcm}
.save v(out) v(vg)
"""
    control = """
option method=gear trtol=1 reltol=1e-5
tran 5n 13u 0 20n
let vx = v(out) - v(vg)
linearize vx
wrdata reset_inj.dat vx
"""
    return deck_text("model: reset switch opening (core extracted)", body, control)


MUX_VINS = (0.0, 0.5, 1.0)
# channel changes of the conversion at 5, 10, 15 and 20 us (gnd, ref, in, ref, gnd)
MUX_EVENTS = (("gnd", "ref", 5e-6), ("ref", "in", 10e-6), ("in", "ref", 15e-6),
              ("ref", "gnd", 20e-6))


def deck_mux_inj():
    inst = []
    for j, v in enumerate(MUX_VINS):
        inst.append(f"vv{j} vs{j} 0 {v}\nrs{j} vs{j} vin{j} {SRC_R:g}\n"
                    f"xm{j} vdd vss vin{j} vrefp sin sgn srf rfar{j} inmux\n"
                    f"xr{j} rfar{j} g{j} vss rint_tc\nvg{j} g{j} 0 {{vcm}}")
    body = """
vdd  vdd 0 {vdd}
vss  vss 0 0
vref vrefp 0 {vrefp}
* select lines as the logic drives them: 2 ns after the clock edge, 1 ns edges
vsg sgn 0 pwl(0 {vdd} 5.002u {vdd} 5.003u 0 20.002u 0 20.003u {vdd})
vsr srf 0 pwl(0 0 5.002u 0 5.003u {vdd} 10.002u {vdd} 10.003u 0 15.002u 0 15.003u {vdd}
+ 20.002u {vdd} 20.003u 0)
vsi sin 0 pwl(0 0 10.002u 0 10.003u {vdd} 15.002u {vdd} 15.003u 0)
""" + "\n".join(inst) + "\n.save " + " ".join(f"i(vg{j})" for j in range(len(MUX_VINS)))
    control = "option reltol=1e-6 abstol=1e-16 method=gear\ntran 2n 25u 0 20n\n"
    for j in range(len(MUX_VINS)):
        control += f"let ig{j} = i(vg{j})\n"
        for e, (_, _, te) in enumerate(MUX_EVENTS):
            a, b = te - 1e-6, te + 4e-6
            control += (f"meas tran q{j}_{e} integ ig{j} from={a:.9e} to={b:.9e}\n"
                        f"meas tran ib{j}_{e} find ig{j} at={te - 0.01e-6:.9e}\n"
                        f"meas tran ia{j}_{e} find ig{j} at={b:.9e}\n"
                        f"let x{j}_{e} = q{j}_{e} - ib{j}_{e}*1e-6 - ia{j}_{e}*4e-6\n"
                        f"echo \"qev_{j}_{e} = $&x{j}_{e}\"\n")
    return deck_text("model: multiplexer changes, charge into vg (schematics)", body, control)


def deck_noise(node, name):
    """The integrator at vin = 0 (GND channel), the clock held high (the StrongARM precharged,
    the preamp continuous, as cmp_tran's and cmp_noise's .noise), .noise at `node` with a
    current into vg as the input."""
    body = """
vdd  vdd 0 {vdd}
vss  vss 0 0
vvcm vcm 0 {vcm}
vref vrefp 0 {vrefp}
vvin vin 0 0
vhi  hi 0 {vdd}
vlo  lo 0 0
vclk clk 0 {vdd}
xc   vdd vss vcm vg out clk cmp core
xm   vdd vss vin vrefp lo hi lo rfar inmux
xr   rfar vg vss rint_tc
xci  vg out vss cint
* a DC path for the operating point only (1 GH with 30 pF: resonance near 1 Hz)
lb   out vg 1G
* the input for the transimpedance: current into vg
iinj 0 vg dc 0 ac 1
"""
    control = f"""
option sparse
op
noise {node} iinj dec 20 10 100Meg 1
setplot noise1
wrdata {name}.dat inoise_spectrum onoise_spectrum
"""
    return deck_text(f"model: integrator noise at {node} (core extracted), an estimate",
                     body, control)


def flat_probes(body):
    """Probes below the extracted core's instance, as the sign-off writes them: the core is one
    flat cell, so XC.XCMP.XA (the schematic's path) is XC.XCMP_XA. Each rewritten net must be
    in the netlist."""
    cores = [l.split()[0] for l in body
             if re.match(r"^\s*x\S+\s", l, re.I) and l.split()[-1].lower() == "core"]
    if not cores:
        return body
    netlist = open(env("SIGNOFF_NETLIST")).read().lower()
    pat = re.compile(r"\b(" + "|".join(re.escape(c) for c in cores) + r")\.((?:\w+\.)+\w+)",
                     re.I)
    seen = set()

    def sub(m):
        flat = m.group(2).replace(".", "_")
        seen.add(flat)
        return f"{m.group(1)}.{flat}"
    out = [l if l.lstrip().startswith("*") else pat.sub(sub, l) for l in body]
    for net in seen:
        if not re.search(rf"(?<![\w]){re.escape(net.lower())}(?![\w])", netlist):
            raise BenchError(f"probe {net}: no such net in the extracted core")
    return out


def deck_from_bench(bench, edit=None):
    """A bench deck as it stands, with this corner's header and netlist first, its core
    include dropped (the extracted core is in the netlist), $ROOT made the project's root.
    edit(lines) may change the body's lines."""
    src = os.path.join(ROOT, "benches", bench)
    if not os.path.exists(src):
        raise BenchError(f"benches/{bench} is missing")
    lines = open(src).read().split("\n")
    body = []
    dropped = 0
    for line in lines[1:]:
        if re.match(r"^\s*\.include\s+\$ROOT/netlist/core\.spice\s*$", line):
            dropped += 1
            continue
        body.append(line.replace("$ROOT", ROOT))
    if dropped != 1:
        raise BenchError(f"benches/{bench}: its '.include $ROOT/netlist/core.spice' line "
                         "was not found once")
    if edit is not None:
        body = edit(body)
    body = flat_probes(body)
    return "\n".join([lines[0], f"* built from benches/{bench} by model/bench.py",
                      f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
                     + body) + "\n"


def deck_convert():
    """benches/convert.sp at vin = 0.75 V (only vin's value on its .param line is set)."""
    def set_vin(body):
        out, n = [], 0
        for line in body:
            if re.match(r"^\s*\.param\b", line, re.I):
                # only vin's value is set; other parameters on the line (e.g. tm) stay as written
                line, k = re.subn(r"(?<![\w.])(vin\s*=\s*)[^\s]+", rf"\g<1>{VIN_CHECK}", line)
                n += k
            out.append(line)
        if n != 1:
            raise BenchError(f"benches/convert.sp: vin is set by {n} '.param' lines, not one")
        return out
    return deck_from_bench("convert.sp", set_vin)


# ---- mismatch: this corner's header with mismatch on and the sign-off's sample seed ----

N_SEEDS_OPAMP = 100
N_SEEDS_CMP = 30


def mismatch_header(seed):
    """$SIGNOFF_HEADER with MC_MM_SWITCH=1 and `.option seed=SEED`, as the sign-off's header
    of a mismatch sample has them; written to $SIGNOFF_DIR."""
    h = open(env("SIGNOFF_HEADER")).read()
    h, n_mm = re.subn(r"(?im)^(\s*\.param\s+MC_MM_SWITCH\s*=\s*)0\s*$", r"\g<1>1", h)
    h, n_seed = re.subn(r"(?im)^(\s*\.option\s+seed\s*=\s*)\d+\s*$", rf"\g<1>{seed}", h)
    if n_mm != 1 or n_seed != 1:
        raise BenchError(f"$SIGNOFF_HEADER: {n_mm} 'MC_MM_SWITCH=0' and {n_seed} "
                         "'.option seed' lines, one of each expected")
    path = os.path.join(env("SIGNOFF_DIR"), f"header_mm_{seed}.spice")
    with open(path, "w") as f:
        f.write(h)
    return path


def deck_mismatch(bench, seed, edit=None):
    """A mismatch bench (no includes of its own) with the mismatch header of SEED and this
    corner's netlist."""
    src = os.path.join(ROOT, "benches", bench)
    lines = open(src).read().split("\n")
    body = lines[1:]
    if any(re.match(r"^\s*\.(include|lib)\b", l, re.I) for l in body):
        raise BenchError(f"benches/{bench} includes files: not a deck this bench can rebuild")
    if edit is not None:
        body = edit(body)
    return "\n".join([lines[0], f"* built from benches/{bench} by model/bench.py, seed {seed}",
                      f".include {mismatch_header(seed)}",
                      f".include {env('SIGNOFF_NETLIST')}"] + body) + "\n"


CMP_RAMP_MV = 4.5      # the cut ramp: vcm -+ 4.5 mV over 36 us (0.25 mV a clock)


def short_cmp_ramp(body):
    """cmp_offset's ramp cut to vcm +- CMP_RAMP_MV at the same 0.25 mV a clock, from the same
    4 us (so the same inputs at the falling edges: vcm - 15 mV + 0.125 mV + k x 0.25 mV)."""
    a = CMP_RAMP_MV
    t_end = 4 + 2 * a / 0.25                          # us
    subs = [
        (r"^vinp\s+inp\s+0\s+pwl\(.*\)\s*$",
         f"vinp inp 0 pwl(0 {{vcm-{a}m}} 4u {{vcm-{a}m}} {t_end:g}u {{vcm+{a}m}})"),
        (r"^tran\s+20n\s+125u\s+0\s+50n\s*$", f"tran 20n {t_end + 1:g}u 0 50n"),
    ]
    out = list(body)
    for pat, rep in subs:
        hits = [i for i, l in enumerate(out) if re.match(pat, l.strip())]
        if len(hits) != 1:
            raise BenchError(f"benches/cmp_offset.sp: {len(hits)} lines match {pat!r}, "
                             "one expected")
        out[hits[0]] = rep
    return out


# ---------------------------------------------------------------------------------------------
# parameters from the runs

def opamp_params(vcm, log):
    t = read_table("opamp_dc.dat")
    vx, dvg = t["vxs"], t["dvg"]
    order = np.argsort(vx)
    vx, dvg = vx[order], dvg[order]
    vos = float(np.interp(0.0, vx, dvg))
    out = vcm + dvg + vx
    # DC gain at out = vcm: -d(out)/d(vg) between the sweep's points around vx = 0
    i = int(np.searchsorted(vx, 0.0))
    sl = slice(max(i - 2, 0), i + 3)
    g = np.polyfit(out[sl], dvg[sl], 1)[0]
    a = -1.0 / g if g < 0 else float("inf")
    tau = num(log, "flt_tau_s")
    mag = num(log, "flt_mag_1k")
    if not (0.2e-6 < tau < 20e-6) or abs(mag - 1) > 0.01:
        raise BenchError(f"opamp_dc: the filter reads tau {tau:.4g} s, |outf/out| {mag:.4f} "
                         "at 1 kHz: not the comparator's first-order filter")
    return vx, out, vcm + dvg, vos, a, tau


def lowpass(time_s, u, tau):
    """First-order filter y' = (u - y)/tau of a waveform taken as straight between its points
    (exact for each straight piece), y starting at u(0)."""
    y = np.empty_like(u)
    y[0] = u[0]
    h = np.diff(time_s)
    e = np.exp(-h / tau)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(h > 0, tau / h * (1 - e), 1.0)
    for n in range(h.size):
        if h[n] <= 0:
            y[n + 1] = y[n]
            continue
        # u straight from u0 to u1 over h: y1 = u1 - (u1 - u0) k + (y0 - u0) e^(-h/tau),
        # k = (tau/h)(1 - e^(-h/tau))
        y[n + 1] = u[n + 1] - (u[n + 1] - u[n]) * k[n] + (y[n] - u[n]) * e[n]
    return y


def comparator_params(meta, vcm, vdd, vx_grid, out_of_vx, tau):
    """The trip level, outf - vcm at the falling edge that first decides 0, in two frames:
    the model's outf (the op-amp table's out at the state vx = out - vg, through the filter;
    the comparator's clocked kickback moves out and vg together, so vx holds none of it and
    the kickback's share at the decision, on out and on outf, stays in the trip, as the
    comparator's offset does), and v(xc.outf) itself. Also the falling edge to cmp delay."""
    t = read_table("comparator.dat")
    if "time" not in t:
        raise BenchError("comparator.dat has no time column")
    time_s = t["time"]
    cmp_, clk = t["v(cmp)"], t["v(clks)"]
    out_m = np.interp(t["v(out)"] - t["v(vg)"], vx_grid, out_of_vx)
    frames = {"model": lowpass(time_s, out_m, tau), "direct": t["v(xc.outf)"]}
    half = 0.5 * vdd
    bounds = {k: ([], []) for k in frames}       # (lo_b, hi_b): the trip above lo, below hi
    delays = []
    for r in range(meta["n"]):
        ts = meta["t0"] + r * meta["period"]
        te = ts + meta["t_down"]
        # falling edges during this run-down
        kf = np.arange(math.ceil(ts * 1e6 - 0.5), math.floor(te * 1e6 - 0.5) + 1) + 0.5
        tf = kf * 1e-6
        # the comparator's answer just before the next rising edge (the logic's sample)
        ans = np.interp(tf + 0.49e-6, time_s, cmp_) > half
        first0 = np.nonzero(~ans)[0]
        if first0.size == 0 or first0[0] == 0:
            raise BenchError(f"comparator: run-down {r} shows no trip from 1 to 0 "
                             f"({ans.astype(int).tolist()})")
        j = first0[0]
        if np.any(ans[j:]):
            raise BenchError(f"comparator: run-down {r}: cmp rose again after the trip")
        for k, wave in frames.items():
            v_f = np.interp(tf, time_s, wave) - vcm
            bounds[k][1].append(v_f[j - 1])
            bounds[k][0].append(v_f[j])
        # the trip's falling edge (mid-edge of the source) to cmp crossing half the supply
        sel = (time_s > tf[j]) & (time_s < tf[j] + 0.5e-6)
        ts_, cs = time_s[sel], cmp_[sel]
        cross = np.nonzero((cs[:-1] >= half) & (cs[1:] < half))[0]
        if cross.size == 0:
            raise BenchError(f"comparator: run-down {r}: cmp did not fall within half a clock")
        c0 = cross[0]
        tc = ts_[c0] + (half - cs[c0]) * (ts_[c0 + 1] - ts_[c0]) / (cs[c0 + 1] - cs[c0])
        delays.append(tc - (tf[j] + 1.5e-9))
    res = {}
    for k, (lo_b, hi_b) in bounds.items():
        lo, hi = max(lo_b), min(hi_b)
        if not lo < hi:
            # the brackets disagree (noise of the decision, or memory): take their middle
            res[k] = (0.5 * (np.mean(lo_b) + np.mean(hi_b)), max(hi_b) - min(lo_b))
        else:
            res[k] = (0.5 * (lo + hi), hi - lo)
    return (float(res["model"][0]), float(res["direct"][0]), float(max(delays)),
            float(res["model"][1]))


def spectrum(name):
    t = read_table(name)
    return t["frequency"], t["inoise_spectrum"], t["onoise_spectrum"]


def noise_params(p: rm.Params, s_v, t_between):
    """The decision noise (an estimate) at a conversion whose two trips lie t_between apart.

    s_i: the integrator's input-current noise, white (its input-referred spectrum at out,
    mean power over 100 Hz..1 kHz). On outf the .noise spectrum S_outf holds that current's
    share s_i^2 |Z(f)|^2 (Z = outf over the current into vg: onoise/inoise of the outf run)
    and the rest, S_w: the op-amp's output noise through the filter and the filter resistor's
    own. The current's share is counted as charge over the time between the trips, S_w at
    the two trips weighed by |1 - exp(-j w T)|^2 = 2 (1 - cos w T), exactly below 100/T and by
    its mean, 2, above (where the cosine turns faster than the spectrum's grid)."""
    f, si, so = spectrum("noise_out.dat")
    band = (f >= 100) & (f <= 1e3)
    s_i2 = float(np.mean(si[band] ** 2))                   # A^2/Hz, one-sided
    f2, si2, so2 = spectrum("noise_outf.dat")
    z2 = (so2 / si2) ** 2
    s_w = np.maximum(so2 ** 2 - s_i2 * z2, 0.0)
    f_c = 100.0 / t_between
    lo = f2 < f_c
    # below f_c: a fine linear grid, S_w interpolated on log-log
    ff = np.linspace(f2[0], f_c, 4000)
    lw = np.log(np.maximum(s_w, 1e-40))
    sw_f = np.exp(np.interp(np.log(ff), np.log(f2), lw))
    var_lo = float(np.trapezoid(sw_f * 2 * (1 - np.cos(2 * np.pi * ff * t_between)), ff))
    hi = f2 >= f_c
    fh = np.concatenate([[f_c], f2[hi]])
    swh = np.concatenate([[float(np.exp(np.interp(np.log(f_c), np.log(f2), lw)))], s_w[hi]])
    var_hi = float(np.trapezoid(2 * swh, fh))
    var_w_t = var_lo + var_hi
    var_w_1k = float(np.trapezoid(s_w[f2 >= 1e3], f2[f2 >= 1e3]))
    i_count = float(np.interp(VIN_CHECK, p.vin_grid, p.i_ref)) * rm.T_CLK    # C a count
    counts_i = math.sqrt(s_i2 * t_between / 2) / i_count
    return {"s_i": math.sqrt(s_i2), "var_w_t": var_w_t, "counts_i": counts_i,
            "outf_1k_uv": math.sqrt(var_w_1k) * 1e6,
            "outf_uv": math.sqrt(var_w_t / 2) * 1e6,
            "out_uv": math.sqrt(float(np.trapezoid(so[f >= 1e4] ** 2, f[f >= 1e4]))) * 1e6}


def passive_params(log):
    r = num(log, "rint_ohm")
    c = num(log, "cint_f")
    ch = read_table("channels.dat")
    lk = read_table("leak.dat")
    for k in ("vrf_i", "vrf_g", "vrf_r"):
        if np.any(np.abs(ch[k]) > 3.0):
            raise BenchError(f"passives: rfar at {np.max(np.abs(ch[k])):.3g} V: a false "
                             "operating point of rint")
    return r, c, ch, lk


def reset_params(c_int):
    t = read_table("reset_inj.dat")
    tm, vx = t["time"], t["vx"]
    sel = (tm >= RST_T_OPEN + 1e-6) & (tm <= RST_T_OPEN + 5e-6)
    if sel.sum() < 10:
        raise BenchError("reset_inj: too few points after the switch opened")
    fit = np.polyfit(tm[sel] - RST_T_OPEN, vx[sel], 1)
    vx_rst = float(fit[1])
    vx_closed = float(np.interp(RST_T_OPEN - 0.05e-6, tm, vx))
    return vx_rst, vx_closed, float(fit[0])


def mux_params(log):
    q = {}
    for e, (a, b, _) in enumerate(MUX_EVENTS):
        q[(a, b)] = np.array([num(log, f"qev_{j}_{e}") for j in range(len(MUX_VINS))])
    return q


def offsets():
    """The op-amp's offset over seeds 1..100 and the comparator's over seeds 1..30 (mV),
    schematics, mismatch on, at this corner. A spread of 0 means mismatch was off: a failure."""
    vos = []
    for k in range(1, N_SEEDS_OPAMP + 1):
        log = run(f"opamp_mm_{k}", deck_mismatch("opamp_offset.sp", k), quiet=True)
        vos.append(num(log, "vos_mv"))
    vcmp = []
    widened = []
    for k in range(1, N_SEEDS_CMP + 1):
        try:
            log = run(f"cmp_mm_{k}", deck_mismatch("cmp_offset.sp", k, short_cmp_ramp),
                      quiet=True)
        except BenchError:
            # the trip outside the cut ramp (or no trip): the whole ramp, as cmp_offset
            widened.append(k)
            log = run(f"cmp_mm_{k}_full", deck_mismatch("cmp_offset.sp", k), quiet=True)
        vcmp.append(num(log, "cmp_vos_mv"))
    vos, vcmp = np.array(vos), np.array(vcmp)
    for name, v in (("op-amp", vos), ("comparator", vcmp)):
        if not np.std(v) > 0 or np.unique(v).size < 3:
            raise BenchError(f"{name} offsets show no spread over the seeds "
                             f"({v[:5].tolist()} ...): mismatch is not on")
    if widened:
        print(f"# cmp_mm: seeds {widened} ran again on the whole +-15 mV ramp")
    return vos, vcmp


def pre_rd_at(p, dvos, dvcmp):
    """The model's PRE_RD (noiseless, any input) with offsets moved by dvos, dvcmp (V)."""
    r = rm.convert(p, [0.0], detail=True, dvos=[dvos], dvcmp=[dvcmp])
    return int(r["pre_rd"][0])


def pre_rd_figures(p, s_os, s_cmp, mean_os):
    """PRE_RD at 3 sigma of Vos - Vcmp (the longer of both signs), the linear worst case, and
    the op-amp's |mean| + 3 sigma that would bring the 3-sigma PRE_RD to PRE_RD_MAX."""
    s_d = math.hypot(s_os, s_cmp)
    d = 3 * s_d
    # each offset by its share of the difference: Vos + d s_os^2/s_d^2, Vcmp - d s_cmp^2/s_d^2
    three = max(pre_rd_at(p, sg * d * s_os ** 2 / s_d ** 2, -sg * d * s_cmp ** 2 / s_d ** 2)
                for sg in (1, -1))
    lin = max(pre_rd_at(p, sg * 3 * s_os, -sg * 3 * s_cmp) for sg in (1, -1))
    # the largest difference d (as op-amp offset) with PRE_RD <= PRE_RD_MAX, by bisection
    lo, hi = 0.0, 20e-3
    if pre_rd_at(p, lo, 0.0) > PRE_RD_MAX:
        budget = float("nan")
    else:
        for _ in range(30):
            mid = 0.5 * (lo + hi)
            if pre_rd_at(p, mid, 0.0) <= PRE_RD_MAX:
                lo = mid
            else:
                hi = mid
        s_os_max2 = (lo / 3) ** 2 - s_cmp ** 2
        budget = abs(mean_os) + 3 * math.sqrt(s_os_max2) if s_os_max2 > 0 else 0.0
    return three, lin, budget


PRE_RD_MAX = 71        # the row: two clocks kept from the 73-clock timeout


def trip_transistors(log, n, v_trip, tag):
    """The transistors' trip of PRE_RD (tag 'pre') or RUN_DOWN ('dn') as a fractional count,
    from convert's comparator input at the falling edges around it (cmpin_TAG_a, one clock
    before the deciding edge, and cmpin_TAG_b at it) and the trip level v_trip (V)."""
    ua = num(log, f"cmpin_{tag}_a") - v_trip
    ub = num(log, f"cmpin_{tag}_b") - v_trip
    if ua == ub:
        raise BenchError(f"convert: cmpin_{tag}_a = cmpin_{tag}_b: no ramp")
    return n - 1 + ua / (ua - ub)


# ---------------------------------------------------------------------------------------------

T_START = time.time()
N_PARTS = 4000         # the trimmed-accuracy draws: parts
PARTS_SEED = 1         # and their numpy seed


def main():
    d = env("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(env("SIGNOFF_VDD"))
    vcm = float(env("SIGNOFF_VCM"))
    vrefp = float(env("SIGNOFF_VREFP"))
    os.makedirs(d, exist_ok=True)
    print(f"# model bench, corner {corner}: vdd {vdd} V, vcm {vcm} V, vrefp {vrefp} V")

    cosim = os.path.join(ROOT, "build", "rapdual_cosim")
    if not os.path.exists(cosim):
        raise BenchError(f"{cosim} is missing: make build/rapdual_cosim build/core.gds")
    conv = start("convert", deck_convert())
    try:
        log_o = run("opamp_dc", deck_opamp_dc())
        vx_g, out_g, vg_g, vos, a_dc, tau_f = opamp_params(vcm, log_o)
        log_p = run("passives", deck_passives())
        r_int, c_int, ch, lk = passive_params(log_p)
        if "v-sweep" not in ch:
            raise BenchError("channels.dat: no 'v-sweep' column (the vin sweep)")
        vin_grid = ch["v-sweep"]
        i_ref_075 = float(np.interp(VIN_CHECK, vin_grid, ch["i_ref"]))
        slope = i_ref_075 / c_int
        text, meta = deck_comparator(slope, c_int, vcm, tau_f)
        run("comparator", text)
        v_cmp, v_cmp_direct, t_cmp, cmp_spread = comparator_params(meta, vcm, vdd, vx_g, out_g,
                                                                   tau_f)
        run("reset_inj", deck_reset_inj())
        vx_rst, vx_closed, _ = reset_params(c_int)
        log_m = run("mux_inj", deck_mux_inj())
        q_ev = mux_params(log_m)
        run("noise_out", deck_noise("v(out)", "noise_out"))
        run("noise_outf", deck_noise("v(xc.outf)", "noise_outf"))
        log_n = run("cmp_noise", deck_from_bench("cmp_noise.sp"))
        cmp_noise_uv = num(log_n, "cmp_noise_uv")
        flt_tau_cmp_noise = num_or_nan(log_n, "flt_tau_us")
        vos_mm, vcmp_mm = offsets()
    except BaseException:
        conv[1].kill()
        raise

    p = rm.Params(
        vcm=vcm, vrefp=vrefp, c_int=c_int, r_int=r_int,
        vin_grid=vin_grid, i_in=ch["i_in"], i_gnd=ch["i_gnd"], i_ref=ch["i_ref"],
        vx_grid=vx_g, out_of_vx=out_g, vg_of_vx=vg_g,
        leak_out_grid=lk["v-sweep"], leak_i=lk["i_leak"],
        v_cmp=v_cmp, t_cmp=t_cmp, vx_rst=vx_rst,
        q_event={k: np.interp(vin_grid, MUX_VINS, v) for k, v in q_ev.items()},
        tau_f=tau_f)
    s_v = slope * rm.T_CLK                        # one count of run-down ramp (V)

    # the model: every code's transition, and its conversion at 0.75 V
    t_k, (grid, codes) = rm.transitions(p)
    res = inldnl.analyse(t_k)
    det = rm.convert(p, [VIN_CHECK], detail=True)
    code_m, n2_m, pre_m = (int(det[k][0]) for k in ("code", "n2", "pre_rd"))
    if code_m == rm.ERROR_CODE:
        raise BenchError("model: PRE_RD error at 0.75 V")

    # decision noise (an estimate)
    nz = noise_params(p, s_v, (rm.N_RUNUP + n2_m) * rm.T_CLK)
    v_cmp_n = cmp_noise_uv * 1e-6
    dec_noise = math.sqrt(nz["counts_i"] ** 2 + (nz["var_w_t"] + 2 * v_cmp_n ** 2) / s_v ** 2)
    noise = rm.Noise(sigma_cmp=v_cmp_n, sigma_outf=math.sqrt(nz["var_w_t"] / 2), tau=tau_f,
                     s_i=nz["s_i"], rng=None)

    # offsets: spreads, PRE_RD at 3 sigma
    m_os, s_os = float(np.mean(vos_mm)) * 1e-3, float(np.std(vos_mm, ddof=1)) * 1e-3
    m_c, s_c = float(np.mean(vcmp_mm)) * 1e-3, float(np.std(vcmp_mm, ddof=1)) * 1e-3
    pre3, pre_lin, budget = pre_rd_figures(p, s_os, s_c, m_os)

    # trimmed accuracy: the model's draws
    draws = rm.trim_draws(p, noise, s_os, s_c, N_PARTS, PARTS_SEED)

    # the transistor conversion
    log_c = finish(conv)
    code_t = num(log_c, "code")
    n2_t = num(log_c, "n2")
    pre_t = num(log_c, "pre_rd")
    l_t = vcm + v_cmp_direct
    trip_pre_t = trip_transistors(log_c, pre_t, l_t, "pre")
    trip_dn_t = trip_transistors(log_c, n2_t, l_t, "dn")
    vx_up_t = num(log_c, "vx_runup")

    # the datasheet's data
    with open(os.path.join(d, "model_transitions.csv"), "w") as f:
        f.write(f"# generated by model/bench.py, corner {corner}: model code transitions\n")
        f.write("k,t_v,dnl_lsb,inl_lsb\n")
        for i, k in enumerate(range(1, 256)):
            dn = res["dnl"][i] if i < res["dnl"].size else float("nan")
            f.write(f"{k},{t_k[i]:.9f},{dn:.6f},{res['inl'][i]:.6f}\n")
    with open(os.path.join(d, "model_offsets.csv"), "w") as f:
        f.write(f"# generated by model/bench.py, corner {corner}: offsets over fixed seeds, "
                "schematic, mismatch on (the sign-off's sample seeds)\n")
        f.write("seed,opamp_vos_mv,cmp_vos_mv\n")
        for k in range(1, N_SEEDS_OPAMP + 1):
            c = f"{vcmp_mm[k - 1]:.6f}" if k <= N_SEEDS_CMP else ""
            f.write(f"{k},{vos_mm[k - 1]:.6f},{c}\n")
    # the open reset switch's worst leakage where out runs in range (1.05..1.52 V, as the
    # rstsw_leak bench judges it); the model itself uses the whole table
    in_range = (lk["v-sweep"] >= 1.05 - 1e-9) & (lk["v-sweep"] <= 1.52 + 1e-9)
    leak_max = float(np.max(np.abs(lk["i_leak"][in_range])))
    figs = {
        "vs_transistors_lsb": code_m - code_t,
        "inl_min_lsb": res["inl_min"],
        "inl_max_lsb": res["inl_max"],
        "dnl_min_lsb": res["dnl_min"],
        "dnl_max_lsb": res["dnl_max"],
        "missing_codes": res["missing_codes"],
        "offset_lsb": res["offset_lsb"],
        "gain_err_lsb": res["gain_err_lsb"],
        "decision_noise_lsb": dec_noise,
        "decision_outf_uv": nz["outf_uv"],
        "decision_cmp_uv": cmp_noise_uv,
        "decision_current_counts": nz["counts_i"],
        "outf_noise_1k_uv": nz["outf_1k_uv"],
        "out_noise_uv": nz["out_uv"],
        "opamp_vos_mean_mv": m_os * 1e3,
        "opamp_vos_sigma_mv": s_os * 1e3,
        "cmp_vos_mean_mv": m_c * 1e3,
        "cmp_vos_sigma_mv": s_c * 1e3,
        "pre_rd_3sigma": pre3,
        "pre_rd_linear_wc": pre_lin,
        "pre_rd_budget_opamp_mv": budget * 1e3,
        "trim_000": draws[0.0]["trim_pct"],
        "trim_025": draws[0.25]["trim_pct"],
        "trim_075": draws[0.75]["trim_pct"],
        "untrim_000": draws[0.0]["untrim_pct"],
        "untrim_025": draws[0.25]["untrim_pct"],
        "untrim_075": draws[0.75]["untrim_pct"],
        "trim_abandoned": draws["abandoned"],
        "trim_errors": sum(draws[v]["errors"] for v in (0.0, 0.25, 0.75)),
        "model_trip_pre_rd": det["trip_pre"][0] - trip_pre_t,
        "model_trip_run_down": det["trip_down"][0] - trip_dn_t,
        "model_runup_vx": (det["vx_runup"][0] - vx_up_t) / s_v,
        "model_code": code_m,
        "transistor_code": code_t,
        "model_n2": n2_m,
        "transistor_n2": n2_t,
        "model_pre_rd": pre_m,
        "transistor_pre_rd": pre_t,
        "model_trip_pre_count": det["trip_pre"][0],
        "transistor_trip_pre_count": trip_pre_t,
        "model_trip_down_count": det["trip_down"][0],
        "transistor_trip_down_count": trip_dn_t,
        "model_runup_vx_mv": det["vx_runup"][0] * 1e3,
        "transistor_runup_vx_mv": vx_up_t * 1e3,
        "count_mv": s_v * 1e3,
        "opamp_gain_db": 20 * math.log10(a_dc),
        "opamp_vos_mv": vos * 1e3,
        "rint_mohm": r_int / 1e6,
        "cint_pf": c_int * 1e12,
        "rc_us": r_int * c_int * 1e6,
        "flt_tau_us": tau_f * 1e6,
        "flt_tau_cmp_noise_us": flt_tau_cmp_noise,
        "rstsw_leak_max_pa": leak_max * 1e12,
        "cmp_trip_mv": v_cmp * 1e3,
        "cmp_trip_outf_mv": v_cmp_direct * 1e3,
        "cmp_trip_spread_mv": cmp_spread * 1e3,
        "cmp_delay_ns": t_cmp * 1e9,
        "reset_vx_mv": vx_rst * 1e3,
        "reset_vx_closed_mv": vx_closed * 1e3,
    }
    for (a, b), q in q_ev.items():
        figs[f"q_{a}_{b}_fc"] = float(np.interp(VIN_CHECK, MUX_VINS, q)) * 1e15
    figs["noise_in_fa_rthz"] = nz["s_i"] * 1e15
    rm.save_params(os.path.join(d, "model_params.npz"), p, noise,
                {"opamp_vos_mean": m_os, "opamp_vos_sigma": s_os, "cmp_vos_mean": m_c,
                 "cmp_vos_sigma": s_c})
    with open(os.path.join(d, "model_params.txt"), "w") as f:
        f.write(f"# generated by model/bench.py, corner {corner}: the model's figures and "
                "parameters from this corner's runs\n")
        f.write("# decision_* and noise_* are an estimate from .noise; trim_* and untrim_* are "
                "the model's draws (4000 parts, numpy seed 1); the transitions are noiseless\n")
        for k, v in figs.items():
            f.write(f"{k} = {v:.6g}\n")
    # INL and DNL: the least, then the greatest, under the rows' names
    print("# inl_lsb and dnl_lsb: the least, then the greatest (both ends are judged)")
    print(f"inl_lsb = {res['inl_min']:.6g}")
    print(f"inl_lsb = {res['inl_max']:.6g}")
    print(f"dnl_lsb = {res['dnl_min']:.6g}")
    print(f"dnl_lsb = {res['dnl_max']:.6g}")
    print("# decision_*: an estimate from .noise; trim_*, untrim_*: the model's draws "
          f"({N_PARTS} parts, numpy seed {PARTS_SEED}), not transistor runs")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"# model bench, corner {corner}: {time.time() - T_START:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)
