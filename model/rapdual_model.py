"""Rapdual: a clock-by-clock model of the dual-slope conversion.

The integrator's state is the voltage across cint, vx = out - vg. Current into the virtual
ground vg charges cint:

    C dvx/dt = -( i_ch(vin) - (vg - vcm)/R + i_leak(out) )

    i_ch(vin)   current into vg through the selected multiplexer channel and rint, with vg at vcm
                (IN, GND or REF; tabulated against vin: the off channels' leakage and the
                switches' drops are in it, and rint's voltage dependence)
    vg, out     the op-amp's answer to vx: vg = vcm + Vos - (out - vcm)/A, tabulated against vx
                (finite gain, offset and the loss of gain near the rails)
    i_leak(out) the open reset switch's leakage into vg, tabulated against out

Events at the clock's rising edges (the logic's select lines and reset):
    reset opens       vx starts from vx_rst (the closed switch's drop and its charge injection)
    channel changes   a charge q into vg (the switches' injection and rint's distributed lag),
                      vx -= q/C

The comparator decides at each falling edge: cmp = out > vcm + v_cmp, with out the op-amp
table's at the state vx (v_cmp holds the comparator's offset and its clocked kickback's share
on out at the decision); its answer is sampled by the logic on the next rising edge if its
delay is under half a clock, else one clock later.

The sequence is the conversion control's (rapdual_ctrl): START 1, RESET 2, GND_INT 24,
PRE_RD to the trip (24..72, else an error), RUN_UP 128 on vin, RUN_DOWN to the trip (cut at
321), code = clamp(288 - N2, 0, 255).

Noise is an estimate beside the model (noise_lsb_rms); the transitions are deterministic.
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
N2_ZERO = 288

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
    # comparator: trip level out - vcm (V) at the run-down slope, falling edge to output (s)
    v_cmp: float
    t_cmp: float
    # injection
    vx_rst: float                 # vx when the reset switch opens (V)
    # charge into vg (C) at a channel change, against vin: (from, to) -> array on vin_grid
    q_event: dict = field(default_factory=dict)
    # reported beside the model, not used in the conversion
    extra: dict = field(default_factory=dict)


def ideal_params(vcm=1.125, vrefp=1.625, r=20e6, c=30e-12):
    """An ideal integrator (infinite gain, no offset, leakage or injection): a reference for
    tests of the model itself, never a corner's figures."""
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
    """out(t) between clock edges, for an array of inputs at once."""

    def __init__(self, p: Params, vin: np.ndarray):
        self.p = p
        self.vin = vin
        self.i_ch = np.stack([np.interp(vin, p.vin_grid, p.i_gnd),
                              np.interp(vin, p.vin_grid, p.i_ref),
                              np.interp(vin, p.vin_grid, p.i_in)])
        self.q = {}
        for (a, b), q in p.q_event.items():
            self.q[(_CHANNEL[a], _CHANNEL[b])] = np.interp(vin, p.vin_grid, q)

    def out(self, vx):
        return np.interp(vx, self.p.vx_grid, self.p.out_of_vx)

    def dvx_dt(self, vx, ch):
        p = self.p
        vg = np.interp(vx, p.vx_grid, p.vg_of_vx)
        out = np.interp(vx, p.vx_grid, p.out_of_vx)
        i_ch = np.take_along_axis(self.i_ch, ch[None, :], axis=0)[0]
        i = i_ch - (vg - p.vcm) / p.r_int + np.interp(out, p.leak_out_grid, p.leak_i)
        return -i / p.c_int

    def step(self, vx, ch, h, n=2, active=None):
        """Midpoint steps over h seconds on channel ch. Inputs whose conversion has ended
        (active False) keep their vx: the logic closes the reset switch at DONE."""
        dt = h / n
        v = vx
        for _ in range(n):
            k1 = self.dvx_dt(v, ch)
            v = v + dt * self.dvx_dt(v + 0.5 * dt * k1, ch)
        if active is not None:
            v = np.where(active, v, vx)
            self.check(v[active])
        else:
            self.check(v)
        return v

    def check(self, vx):
        """The tables end where the runs ended: the model does not extrapolate."""
        p = self.p
        if vx.size == 0:
            return
        lo, hi = np.min(vx), np.max(vx)
        if lo < p.vx_grid[0] or hi > p.vx_grid[-1]:
            raise ValueError(f"model: vx = out - vg reached {lo:.4f}..{hi:.4f} V, outside "
                             f"the op-amp table's {p.vx_grid[0]:.3f}..{p.vx_grid[-1]:.3f} V")
        o = np.interp([lo, hi], p.vx_grid, p.out_of_vx)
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


def convert(p: Params, vin, test_mode=False, trace=False):
    """Codes for an array of inputs (V). Returns (code, n2, pre_rd); code = -1 on an error.
    trace=True also returns out at every half clock of the first input."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    n = vin.size
    integ = Integrator(p, vin if not test_mode else np.zeros_like(vin))
    late = p.t_cmp >= 0.5 * T_CLK        # the decision misses the next rising edge

    # START and RESET: rfar = vss; the reset switch closes the integrator (out = vg)
    # GND_INT: the switch opens at the edge; vx starts from vx_rst
    vx = np.full(n, p.vx_rst)
    ch = np.full(n, GND, dtype=int)
    wave = []
    for _ in range(N_GND):
        vx = integ.step(vx, ch, T_CLK)
        if trace:
            wave.append(integ.out(vx[:1])[0])

    # PRE_RD, RUN_UP and RUN_DOWN, edge by edge
    PRE, UP, DOWN, END = 1, 2, 3, 4
    phase = np.full(n, PRE, dtype=int)
    cnt = np.zeros(n, dtype=int)        # clocks spent in the phase, after this edge
    code = np.full(n, ERROR_CODE, dtype=int)
    n2 = np.zeros(n, dtype=int)
    pre = np.zeros(n, dtype=int)
    new_ch = np.full(n, REF, dtype=int)
    vx = integ.event(vx, ch, new_ch)
    ch = new_ch
    dec_now = np.ones(n, dtype=bool)    # the comparator's latch: out above the trip
    dec_prev = np.ones(n, dtype=bool)
    max_edges = P_TIMEOUT + N_RUNUP + N2_MAX + 2
    for _ in range(max_edges):
        active = phase != END
        if not np.any(active):
            break
        # first half clock, falling edge: the comparator decides
        vx = integ.step(vx, ch, 0.5 * T_CLK, active=active)
        dec_prev = dec_now
        dec_now = integ.out(vx) > p.vcm + p.v_cmp
        vx = integ.step(vx, ch, 0.5 * T_CLK, active=active)
        if trace:
            wave.append(integ.out(vx[:1])[0])
        # rising edge: the logic samples cmp
        cmp = dec_prev if late else dec_now
        cnt = cnt + 1
        nxt = phase.copy()
        # PRE_RD
        m = (phase == PRE)
        trip = m & ~cmp
        bad = trip & ((cnt < P_MIN) | (cnt >= P_TIMEOUT))
        tout = m & cmp & (cnt >= P_TIMEOUT)
        good = trip & ~bad
        pre = np.where(m & (trip | tout), cnt, pre)
        nxt = np.where(bad | tout, END, nxt)
        nxt = np.where(good, UP, nxt)
        # RUN_UP
        m = (phase == UP)
        nxt = np.where(m & (cnt >= N_RUNUP), DOWN, nxt)
        # RUN_DOWN
        m = (phase == DOWN)
        stop = m & (~cmp | (cnt >= N2_MAX))
        n2 = np.where(stop, cnt, n2)
        code = np.where(stop, np.clip(N2_ZERO - cnt, 0, 255), code)
        nxt = np.where(stop, END, nxt)
        # select lines of the next phase, and the charge of the change
        changed = nxt != phase
        cnt = np.where(changed, 0, cnt)
        new_ch = ch.copy()
        new_ch = np.where(nxt == UP, IN, new_ch)
        new_ch = np.where(nxt == DOWN, REF, new_ch)
        new_ch = np.where(nxt == END, GND, new_ch)
        vx = integ.event(vx, ch, new_ch)
        ch = new_ch
        phase = nxt
    if trace:
        return code, n2, pre, np.array(wave)
    return code, n2, pre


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
