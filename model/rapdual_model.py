"""Rapdual: a clock-by-clock model of the dual-slope conversion.

The integrator's state is the voltage across cint, vx = out - vg. Current into the virtual
ground vg charges cint:

    C dvx/dt = -( i_ch(vin) - (vg - vcm)/R + i_leak(out) )

    i_ch(vin)   current into vg through the selected multiplexer channel and rint, with vg at vcm
                (IN, GND or REF; tabulated against vin: the off channels' leakage and the
                switches' drops are in it, and rint's voltage dependence)
    vg, out     the op-amp's answer to vx: vg = vcm + Vos - (out - vcm)/A, tabulated against vx
                (finite gain, offset and the loss of gain near the rails); a part's own offset
                dVos (mismatch) adds to both: vg + dVos, out + dVos
    i_leak(out) the open reset switch's leakage into vg, tabulated against out

The comparator's filter (R from out to outf, C from outf to vss) is a second state:

    d(outf)/dt = (out - outf) / tau

(tau = 0: no filter, outf = out). Both states are stepped together (midpoint rule).

Events at the clock's rising edges (the logic's select lines and reset):
    reset opens       vx starts from vx_rst (the closed switch's drop and its charge injection),
                      outf from out there (the filter has settled in IDLE and RESET)
    channel changes   a charge q into vg (the switches' injection and rint's distributed lag),
                      vx -= q/C

The comparator decides at each falling edge: cmp = u > 0 with u = outf - (vcm + v_cmp + dVcmp),
v_cmp the trip level against the model's outf (it holds the comparator's offset and its
clocked kickback's share at the decision; a part's mismatch dVcmp adds). Its answer is
sampled by the logic on the next rising edge if its delay is under half a clock, else one
clock later.

The sequence is the conversion control's (rapdual_ctrl): START 1, RESET 2, GND_INT 24,
PRE_RD to the trip (24..72, else an error), RUN_UP 128 on vin (on vss in test mode: the GND
channel), RUN_DOWN to the trip (cut at 321, overrange past 320), code = clamp(288 - N2, 0, 255).

A trip as a fractional count: with u_j the comparator's input less its trip level at the j-th
falling edge of the phase (the j-th falling edge lies j - 1/2 clocks after the phase's first
rising edge) and N the phase's count (u_N <= 0 < u_(N-1)), the ramp crosses the trip level at

    trip = N - 1 + u_(N-1) / (u_(N-1) - u_N)        (N - 1 < trip <= N)

clocks: the crossing interpolated linearly between the two falling edges around it.

Noise (noisy conversions only; the transitions are noiseless): the comparator's own noise,
independent at each decision (sigma_cmp); the noise on outf, a first-order (Ornstein-
Uhlenbeck) process with the filter's tau sampled at each falling edge (sigma_outf); the
integrator's input-current noise as one charge a conversion, added at the start of RUN_DOWN
(sigma_vx_q, in volts of vx). Their sizes come from .noise runs: an estimate.

Trim (the logic's, bit for bit): S = the sum of 8 calibration (test-mode) counts, and for a
conversion with count N2
    t = (S - 2304) * (128 + N2);  code_trim = clamp(288 - N2 + ceil((t - 1664)/3328), 0, 255)
that is clamp(288 - round(N2 - (S/8 - 288)(128 + N2)/416), 0, 255) rounded half up. Before a
calibration has completed code_trim = code; a calibration conversion that errs or overranges
abandons it.
"""

from dataclasses import dataclass, field

import numpy as np

# the conversion control's sequence, in clocks
N_START = 1
N_RESET = 2
N_GND = 24
P_MIN = 24
P_TIMEOUT = 73
N_RUNUP = 128
N2_MAX = 321
N2_OVER = 320          # a count past this flags overrange
N2_ZERO = 288
N_CAL = 8              # test-mode conversions of a calibration

T_CLK = 1e-6          # one count = one clock of the 1 MHz clock
ERROR_CODE = -1       # PRE_RD shorter than 24 clocks or timed out: no code


@dataclass
class Params:
    """Everything the model knows about one corner's circuit."""
    vcm: float
    vrefp: float
    c_int: float                  # F, cint
    r_int: float                  # Ohm, rint (small signal, at the GND channel's bias)
    # channel currents into vg (A) with vg at vcm, against vin (V)
    vin_grid: np.ndarray
    i_in: np.ndarray
    i_gnd: np.ndarray
    i_ref: np.ndarray
    # op-amp: out and vg against vx = out - vg
    vx_grid: np.ndarray
    out_of_vx: np.ndarray
    vg_of_vx: np.ndarray
    # open reset switch: leakage into vg (A) against out (V)
    leak_out_grid: np.ndarray
    leak_i: np.ndarray
    # comparator: trip level outf - vcm (V) at the run-down slope, falling edge to output (s)
    v_cmp: float
    t_cmp: float
    # injection
    vx_rst: float                 # vx when the reset switch opens (V)
    # charge into vg (C) at a channel change, against vin: (from, to) -> array on vin_grid
    q_event: dict = field(default_factory=dict)
    # the comparator's filter: time constant (s); 0 = no filter (the comparator sees out)
    tau_f: float = 0.0
    # reported beside the model, not used in the conversion
    extra: dict = field(default_factory=dict)


@dataclass
class Noise:
    """Noise of noisy conversions (an estimate from .noise runs)."""
    sigma_cmp: float              # V rms, the comparator's own, each decision
    sigma_outf: float             # V rms on outf (first-order process, correlation time tau)
    tau: float                    # s, the process's correlation time (the filter's tau)
    s_i: float                    # A/rtHz, the integrator's input-current noise (white)
    rng: np.random.Generator

    def sigma_vx_q(self, p, n2_nominal):
        """vx (V rms) of the input-current noise's charge over RUN_UP and a RUN_DOWN of
        n2_nominal counts: one-sided density s_i^2 over t gives a charge variance s_i^2 t/2."""
        t = (N_RUNUP + np.asarray(n2_nominal, dtype=float)) * T_CLK
        return self.s_i * np.sqrt(t / 2) / p.c_int


def ideal_params(vcm=1.125, vrefp=1.625, r=20e6, c=30e-12):
    """An ideal integrator (infinite gain, no offset, leakage or injection, no filter): a
    reference for tests of the model itself, never a corner's figures."""
    vin = np.linspace(-0.2, 1.2, 15)
    vx = np.linspace(-1.0, 1.0, 3)   # out from 0.125 to 2.125 V
    zero = np.zeros_like(vin)
    return Params(
        vcm=vcm, vrefp=vrefp, c_int=c, r_int=r,
        vin_grid=vin, i_in=(vin - vcm) / r, i_gnd=zero + (0.0 - vcm) / r,
        i_ref=zero + (vrefp - vcm) / r,
        vx_grid=vx, out_of_vx=vcm + vx, vg_of_vx=vcm + 0 * vx,
        leak_out_grid=np.array([0.0, 2.2]), leak_i=np.array([0.0, 0.0]),
        v_cmp=0.0, t_cmp=1e-9, vx_rst=0.0,
        q_event={})


GND, REF, IN = 0, 1, 2
_CHANNEL = {"gnd": GND, "ref": REF, "in": IN}


class Integrator:
    """out(t) and outf(t) between clock edges, for an array of conversions at once; each has
    its own input and its own op-amp offset dvos (V, added to vg and out)."""

    def __init__(self, p: Params, vin: np.ndarray, dvos=None):
        self.p = p
        self.vin = vin
        self.dvos = np.zeros_like(vin) if dvos is None else np.broadcast_to(
            np.asarray(dvos, dtype=float), vin.shape)
        self.i_ch = np.stack([np.interp(vin, p.vin_grid, p.i_gnd),
                              np.interp(vin, p.vin_grid, p.i_ref),
                              np.interp(vin, p.vin_grid, p.i_in)])
        self.q = {}
        for (a, b), q in p.q_event.items():
            self.q[(_CHANNEL[a], _CHANNEL[b])] = np.interp(vin, p.vin_grid, q)

    def out(self, vx, idx=None):
        d = self.dvos if idx is None else self.dvos[idx]
        return np.interp(vx, self.p.vx_grid, self.p.out_of_vx) + d

    def derivs(self, vx, of, ch):
        p = self.p
        vg = np.interp(vx, p.vx_grid, p.vg_of_vx) + self.dvos
        out = np.interp(vx, p.vx_grid, p.out_of_vx) + self.dvos
        i_ch = np.take_along_axis(self.i_ch, ch[None, :], axis=0)[0]
        i = i_ch - (vg - p.vcm) / p.r_int + np.interp(out, p.leak_out_grid, p.leak_i)
        dof = (out - of) / p.tau_f if p.tau_f > 0 else 0.0 * of
        return -i / p.c_int, dof

    def step(self, vx, of, ch, h, n=2, active=None):
        """Midpoint steps over h seconds on channel ch, of the states vx and outf. Conversions
        that have ended (active False) keep their state: the logic closes the reset switch at
        DONE. Without a filter outf follows out."""
        dt = h / n
        v, f = vx, of
        for _ in range(n):
            k1v, k1f = self.derivs(v, f, ch)
            k2v, k2f = self.derivs(v + 0.5 * dt * k1v, f + 0.5 * dt * k1f, ch)
            v = v + dt * k2v
            f = f + dt * k2f
        if self.p.tau_f <= 0:
            f = self.out(v)
        if active is not None:
            v = np.where(active, v, vx)
            f = np.where(active, f, of)
            self.check(v[active], self.dvos[active])
        else:
            self.check(v, self.dvos)
        return v, f

    def check(self, vx, dvos):
        """The tables end where the runs ended: the model does not extrapolate."""
        p = self.p
        if vx.size == 0:
            return
        lo, hi = np.min(vx), np.max(vx)
        if lo < p.vx_grid[0] or hi > p.vx_grid[-1]:
            raise ValueError(f"model: vx = out - vg reached {lo:.4f}..{hi:.4f} V, outside "
                             f"the op-amp table's {p.vx_grid[0]:.3f}..{p.vx_grid[-1]:.3f} V")
        o = np.interp(vx, p.vx_grid, p.out_of_vx) + dvos
        if o.min() < p.leak_out_grid[0] or o.max() > p.leak_out_grid[-1]:
            raise ValueError(f"model: out reached {o.min():.4f}..{o.max():.4f} V, outside "
                             f"the leakage table's {p.leak_out_grid[0]:.3f}.."
                             f"{p.leak_out_grid[-1]:.3f} V")

    def event(self, vx, ch_from, ch_to):
        """Charge into vg where the selected channel changes at a rising edge."""
        for (a, b), q in self.q.items():
            hit = (ch_from == a) & (ch_to == b)
            if np.any(hit):
                vx = np.where(hit, vx - q / self.p.c_int, vx)
        return vx


def convert(p: Params, vin, test_mode=False, trace=False, detail=False, dvos=None,
            dvcmp=None, noise: Noise = None):
    """Conversions of an array of inputs (V).

    test_mode: a bool or a bool per input (the run-up on the GND channel; vin still sets the
    off input channel's leakage). dvos, dvcmp: each conversion's own op-amp and comparator
    offsets (V, mismatch), added to the model's. noise: a Noise for noisy conversions.
    Returns (code, n2, pre_rd); code = -1 on an error. trace=True also returns out at every
    half clock of the first input. detail=True returns a dict instead: code, n2 (the count),
    pre_rd, error, overrange, trip_pre and trip_down (the trips as fractional counts, see the
    module's docstring), vx_runup (vx = out - vg at the edge that ends RUN_UP)."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    n = vin.size
    tm = np.broadcast_to(np.asarray(test_mode, dtype=bool), vin.shape)
    dvcmp = np.zeros(n) if dvcmp is None else np.broadcast_to(
        np.asarray(dvcmp, dtype=float), vin.shape)
    integ = Integrator(p, vin, dvos)
    late = p.t_cmp >= 0.5 * T_CLK        # the decision misses the next rising edge
    trip_level = p.vcm + p.v_cmp + dvcmp

    # noise: the outf process's state, its update at each falling edge, the run-down charge
    if noise is not None:
        rng = noise.rng
        a_ou = float(np.exp(-T_CLK / noise.tau)) if noise.tau > 0 else 0.0
        b_ou = noise.sigma_outf * np.sqrt(1 - a_ou ** 2)
        x_ou = noise.sigma_outf * rng.standard_normal(n)
        n2_nom = np.where(tm, N2_ZERO, N2_ZERO - 256 * vin)
        q_vx = noise.sigma_vx_q(p, np.clip(n2_nom, 1, N2_MAX)) * rng.standard_normal(n)

    # START and RESET: rfar = vss; the reset switch closes the integrator (out = vg)
    # GND_INT: the switch opens at the edge; vx starts from vx_rst, outf from out there
    vx = np.full(n, p.vx_rst)
    of = integ.out(vx)
    ch = np.full(n, GND, dtype=int)
    wave = []
    for _ in range(N_GND):
        vx, of = integ.step(vx, of, ch, T_CLK)
        if trace:
            wave.append(integ.out(vx[:1], 0)[0])

    # PRE_RD, RUN_UP and RUN_DOWN, edge by edge
    PRE, UP, DOWN, END = 1, 2, 3, 4
    phase = np.full(n, PRE, dtype=int)
    cnt = np.zeros(n, dtype=int)        # clocks spent in the phase, after this edge
    code = np.full(n, ERROR_CODE, dtype=int)
    n2 = np.zeros(n, dtype=int)
    pre = np.zeros(n, dtype=int)
    err = np.zeros(n, dtype=bool)
    trip_pre = np.full(n, np.nan)
    trip_down = np.full(n, np.nan)
    vx_up = np.full(n, np.nan)
    new_ch = np.full(n, REF, dtype=int)
    vx = integ.event(vx, ch, new_ch)
    ch = new_ch
    dec_now = np.ones(n, dtype=bool)    # the comparator's latch: its input above the trip
    dec_prev = np.ones(n, dtype=bool)
    u_now = np.full(n, np.nan)          # the comparator's input less its trip level
    u_prev = np.full(n, np.nan)
    u_pp = np.full(n, np.nan)
    max_edges = P_TIMEOUT + N_RUNUP + N2_MAX + 2
    for _ in range(max_edges):
        active = phase != END
        if not np.any(active):
            break
        # first half clock, falling edge: the comparator decides
        vx, of = integ.step(vx, of, ch, 0.5 * T_CLK, active=active)
        u_pp = u_prev
        u_prev = u_now
        u_now = of - trip_level
        u_dec = u_now
        if noise is not None:
            x_ou = a_ou * x_ou + b_ou * rng.standard_normal(n)
            u_dec = u_now + x_ou + noise.sigma_cmp * rng.standard_normal(n)
        dec_prev = dec_now
        dec_now = u_dec > 0
        vx, of = integ.step(vx, of, ch, 0.5 * T_CLK, active=active)
        if trace:
            wave.append(integ.out(vx[:1], 0)[0])
        # rising edge: the logic samples cmp
        cmp = dec_prev if late else dec_now
        cnt = cnt + 1
        nxt = phase.copy()
        # the trip as a fractional count: the two falling edges around the deciding one's
        # crossing (one edge earlier for a comparator that misses the next rising edge)
        ua, ub = (u_pp, u_prev) if late else (u_prev, u_now)
        with np.errstate(divide="ignore", invalid="ignore"):
            frac = cnt - (2 if late else 1) + ua / (ua - ub)
        # PRE_RD
        m = (phase == PRE)
        trip = m & ~cmp
        bad = trip & ((cnt < P_MIN) | (cnt >= P_TIMEOUT))
        tout = m & cmp & (cnt >= P_TIMEOUT)
        good = trip & ~bad
        pre = np.where(m & (trip | tout), cnt, pre)
        trip_pre = np.where(trip, frac, trip_pre)
        err = err | bad | tout
        nxt = np.where(bad | tout, END, nxt)
        nxt = np.where(good, UP, nxt)
        # RUN_UP
        m = (phase == UP)
        up_end = m & (cnt >= N_RUNUP)
        vx_up = np.where(up_end, vx, vx_up)
        nxt = np.where(up_end, DOWN, nxt)
        # RUN_DOWN
        m = (phase == DOWN)
        stop = m & (~cmp | (cnt >= N2_MAX))
        n2 = np.where(stop, cnt, n2)
        trip_down = np.where(m & ~cmp, frac, trip_down)
        code = np.where(stop, np.clip(N2_ZERO - cnt, 0, 255), code)
        nxt = np.where(stop, END, nxt)
        # select lines of the next phase, and the charge of the change
        changed = nxt != phase
        cnt = np.where(changed, 0, cnt)
        new_ch = ch.copy()
        new_ch = np.where(nxt == UP, np.where(tm, GND, IN), new_ch)
        new_ch = np.where(nxt == DOWN, REF, new_ch)
        new_ch = np.where(nxt == END, GND, new_ch)
        vx = integ.event(vx, ch, new_ch)
        if noise is not None:
            vx = np.where(up_end, vx - q_vx, vx)
        ch = new_ch
        phase = nxt
    if detail:
        return {"code": code, "n2": n2, "pre_rd": pre, "error": err,
                "overrange": (~err) & (n2 > N2_OVER), "trip_pre": trip_pre,
                "trip_down": trip_down, "vx_runup": vx_up}
    if trace:
        return code, n2, pre, np.array(wave)
    return code, n2, pre


def code_trim(code, n2, s_cal):
    """The logic's trimmed code from the conversion's code and count N2 and the calibration's
    sum S of 8 test-mode counts (integers; s_cal None or negative: no calibration completed,
    code_trim = code). With count 0 (no result yet) code_trim is 0."""
    code = np.asarray(code, dtype=np.int64)
    n2 = np.asarray(n2, dtype=np.int64)
    if s_cal is None:
        return code.copy()
    s = np.broadcast_to(np.asarray(s_cal, dtype=np.int64), n2.shape)
    t = (s - 8 * N2_ZERO) * (N_RUNUP + n2)
    num = t - 1664
    ceil_div = -((-num) // 3328)
    trimmed = np.clip(N2_ZERO - n2 + ceil_div, 0, 255)
    trimmed = np.where(n2 == 0, 0, trimmed)
    return np.where(s >= 0, trimmed, code)


def trim_draws(p: Params, noise: Noise, sigma_os, sigma_cmp, n_parts, seed,
               vins=(0.0, 0.25, 0.75), dvos=None):
    """Trimmed accuracy over the model's draws: n_parts parts, each with an op-amp offset
    N(0, sigma_os) and a comparator offset N(0, sigma_cmp) about the model's own (extracted,
    mismatch-free) values, noise on every conversion; a calibration of 8 noisy test-mode
    conversions, then one noisy conversion at each input. dvos, if given, replaces the drawn
    op-amp offsets (one value for every part, or one a part). Returns a dict: for each input
    the share (%) of parts with |code_trim - 256 vin| <= 1 and with |code - 256 vin| <= 1, each
    part's code, code_trim and error flag; the parts whose calibration was abandoned, each
    part's offsets and calibration sum S (-1: abandoned)."""
    rng = np.random.default_rng(seed)
    drawn = rng.normal(0.0, sigma_os, n_parts)
    dvos = drawn if dvos is None else np.broadcast_to(np.asarray(dvos, dtype=float),
                                                      (n_parts,)).copy()
    dvc = rng.normal(0.0, sigma_cmp, n_parts)
    noise.rng = rng
    nv = len(vins)
    # the elements: each part's 8 calibration conversions, then one at each input
    per = N_CAL + nv
    vin = np.concatenate([np.zeros(N_CAL), np.asarray(vins, dtype=float)])
    vin_all = np.tile(vin, n_parts)
    tm_all = np.tile(np.arange(per) < N_CAL, n_parts)
    r = convert(p, vin_all, test_mode=tm_all, detail=True, dvos=np.repeat(dvos, per),
                dvcmp=np.repeat(dvc, per), noise=noise)
    code = r["code"].reshape(n_parts, per)
    n2 = r["n2"].reshape(n_parts, per)
    err = r["error"].reshape(n_parts, per)
    over = r["overrange"].reshape(n_parts, per)
    cal_bad = np.any(err[:, :N_CAL] | over[:, :N_CAL], axis=1)
    s_cal = np.where(cal_bad, -1, np.sum(n2[:, :N_CAL], axis=1))
    out = {"abandoned": int(np.count_nonzero(cal_bad)), "n_parts": n_parts,
           "dvos": dvos, "dvcmp": dvc, "s_cal": s_cal}
    for j, v in enumerate(vins):
        c = code[:, N_CAL + j]
        e = err[:, N_CAL + j]
        ct = code_trim(c, n2[:, N_CAL + j], s_cal)
        ideal = 256 * v
        ok_t = (~e) & (np.abs(ct - ideal) <= 1)
        ok_u = (~e) & (np.abs(c - ideal) <= 1)
        out[v] = {"trim_pct": 100.0 * np.mean(ok_t), "untrim_pct": 100.0 * np.mean(ok_u),
                  "errors": int(np.count_nonzero(e)), "code": c, "code_trim": ct, "error": e}
    return out


_TABLES = ("vin_grid", "i_in", "i_gnd", "i_ref", "vx_grid", "out_of_vx", "vg_of_vx",
           "leak_out_grid", "leak_i")
_SCALARS = ("vcm", "vrefp", "c_int", "r_int", "v_cmp", "t_cmp", "vx_rst", "tau_f")


def save_params(path, p: Params, noise: Noise, extra=None):
    """A corner's model (tables, injection, filter), its noise and any extra figures, as
    numpy's .npz (written by the model bench, read by tools/production_trim.py)."""
    data = {k: np.asarray(getattr(p, k), dtype=float) for k in _TABLES}
    data.update({k: np.array(float(getattr(p, k))) for k in _SCALARS})
    for (a, b), q in p.q_event.items():
        data[f"q_{a}_{b}"] = np.asarray(q, dtype=float)
    data.update({"noise_sigma_cmp": np.array(noise.sigma_cmp),
                 "noise_sigma_outf": np.array(noise.sigma_outf),
                 "noise_tau": np.array(noise.tau), "noise_s_i": np.array(noise.s_i)})
    for k, v in (extra or {}).items():
        data[f"extra_{k}"] = np.array(float(v))
    np.savez(path, **data)


def load_params(path):
    """(Params, Noise with no generator, extra dict) from save_params' file."""
    z = np.load(path)
    kw = {k: z[k] for k in _TABLES}
    kw.update({k: float(z[k]) for k in _SCALARS})
    q = {}
    for k in z.files:
        if k.startswith("q_"):
            a, b = k[2:].split("_")
            q[(a, b)] = z[k]
    p = Params(q_event=q, **kw)
    noise = Noise(sigma_cmp=float(z["noise_sigma_cmp"]), sigma_outf=float(z["noise_sigma_outf"]),
                  tau=float(z["noise_tau"]), s_i=float(z["noise_s_i"]), rng=None)
    extra = {k[6:]: float(z[k]) for k in z.files if k.startswith("extra_")}
    return p, noise, extra


def transitions(p: Params, lo=-0.06, hi=1.06, grid_step=1 / 256 / 8, iters=24):
    """Code transition levels T(k), k = 1..255: the input at which the code first reaches k,
    by a grid sweep and then bisection on every k at once. Returns T (V, nan where not found)
    and the grid sweep (vin, code)."""
    grid = np.arange(lo, hi + grid_step / 2, grid_step)
    codes = convert(p, grid)[0]
    if np.any(codes == ERROR_CODE):
        bad = grid[codes == ERROR_CODE]
        raise RuntimeError(f"model: PRE_RD error (no code) at vin = {bad[0]:.6f} V and "
                           f"{bad.size - 1} more inputs")
    ks = np.arange(1, 256)
    t_lo = np.full(ks.size, np.nan)
    t_hi = np.full(ks.size, np.nan)
    for i, k in enumerate(ks):
        idx = np.nonzero(codes >= k)[0]
        if idx.size == 0 or idx[0] == 0:
            continue
        t_lo[i] = grid[idx[0] - 1]
        t_hi[i] = grid[idx[0]]
    ok = ~np.isnan(t_lo)
    a, b = t_lo[ok], t_hi[ok]
    kk = ks[ok]
    for _ in range(iters):
        mid = 0.5 * (a + b)
        c = convert(p, mid)[0]
        up = c >= kk
        b = np.where(up, mid, b)
        a = np.where(up, a, mid)
    t = np.full(ks.size, np.nan)
    t[ok] = 0.5 * (a + b)
    return t, (grid, codes)
