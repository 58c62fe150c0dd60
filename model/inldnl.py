"""INL, DNL, offset and gain error of an 8-bit converter from its code transition levels.

T(k), k = 1..255, is the input at which the code first reaches k.
Terminal-based (IEEE Std 1241): the straight line runs through T(1) and T(255); its step,
Q = (T(255) - T(1)) / 254, is the LSB after the gain correction.
    DNL(k) = (T(k+1) - T(k)) / Q - 1                      k = 1..254
    INL(k) = (T(k) - (T(1) + (k - 1) Q)) / Q              k = 1..255 (0 at both ends)
Beside them, against the ideal transitions T_ideal(k) = (k - 0.5) LSB, LSB = 1/256 V (code k is
centred on k LSB, as code - 256 vin is judged):
    gain_err_lsb = (T_ideal(255) - T_ideal(1) - (T(255) - T(1))) / LSB
                   positive: the span is short, the converter's gain is high
    offset_lsb   = (T_ideal(1) - T(1)) / LSB
                   positive: the transitions come early, the converter reads high
Both ends of each are reported: the least and the greatest INL and DNL (a missing code's
DNL of -1 and its neighbour's +1 are both seen, whatever rounding makes of them), and the
number of missing codes: codes k = 1..254 of no width, T(k+1) <= T(k), whose DNL is -1 or
less. The signed value of largest magnitude (worst()) is kept beside them.

A capture is a code-against-vin sweep written as CSV:
    # rapdual capture ...           comment lines start with '#'
    vin,code                        header
    0.000000,0                      rows: vin in V, strictly increasing; code an integer 0..255
    ...
    # end 1234                      the number of rows: a file without it is truncated
"""

import math

import numpy as np

N_BITS = 8
N_CODES = 2 ** N_BITS
LSB = 1.0 / N_CODES


class CaptureError(ValueError):
    """A capture that can't be read: truncated, garbled or not a sweep."""


def worst(x):
    """The signed value of largest magnitude (nan entries are ignored; none left: nan).
    Between equal magnitudes of both signs the negative one is taken: a missing code's -1
    beside its neighbour's +1."""
    x = np.asarray(x, dtype=float).ravel()
    x = x[~np.isnan(x)]
    if x.size == 0:
        return float("nan")
    m = np.max(np.abs(x))
    return float(-m) if np.any(x == -m) else float(m)


def ideal_transitions(lsb=LSB):
    k = np.arange(1, N_CODES)
    return (k - 0.5) * lsb


def analyse(t, lsb=LSB):
    """Figures from the transitions T(1..255) (V). Returns a dict with arrays dnl (254), inl
    (255), their least and greatest values (dnl_min, dnl_max, inl_min, inl_max), the number
    of missing codes, and the worst signed figures."""
    t = np.asarray(t, dtype=float)
    if t.shape != (N_CODES - 1,):
        raise ValueError(f"need {N_CODES - 1} transition levels T(1..255), got {t.shape}")
    if np.any(np.isnan(t)):
        missing = np.nonzero(np.isnan(t))[0] + 1
        raise ValueError(f"transition levels missing for k = {missing[:8].tolist()}")
    q = (t[-1] - t[0]) / (N_CODES - 2)
    if not q > 0:
        raise ValueError("T(255) is not above T(1): no straight line through the ends")
    k = np.arange(1, N_CODES)
    dnl = np.diff(t) / q - 1.0
    inl = (t - (t[0] + (k - 1) * q)) / q
    ti = ideal_transitions(lsb)
    gain_err = (ti[-1] - ti[0] - (t[-1] - t[0])) / lsb
    offset = (ti[0] - t[0]) / lsb
    return {
        "dnl": dnl, "inl": inl, "q": q,
        "dnl_lsb": worst(dnl), "inl_lsb": worst(inl),
        "dnl_min": float(np.min(dnl)), "dnl_max": float(np.max(dnl)),
        "inl_min": float(np.min(inl)), "inl_max": float(np.max(inl)),
        "missing_codes": int(np.count_nonzero(np.diff(t) <= 0)),
        "offset_lsb": float(offset), "gain_err_lsb": float(gain_err),
    }


def transitions_from_sweep(vin, code):
    """T(k) from a fine sweep: the midpoint between the last input below code k and the
    first at or above it (the first crossing, for a sweep that is not monotonic).
    A code never reached above gives nan; a missing code k gives T(k) = T(k+1)."""
    vin = np.asarray(vin, dtype=float)
    code = np.asarray(code)
    t = np.full(N_CODES - 1, np.nan)
    for k in range(1, N_CODES):
        idx = np.nonzero(code >= k)[0]
        if idx.size == 0:
            continue
        i = idx[0]
        if i == 0:
            raise ValueError(f"the sweep starts at or above code {k}: start it lower")
        t[k - 1] = 0.5 * (vin[i - 1] + vin[i])
    return t


def read_capture(path):
    """(vin, code) arrays from a capture file; CaptureError on anything short of a whole,
    clean sweep."""
    try:
        with open(path, "r", encoding="ascii") as f:
            text = f.read()
    except UnicodeDecodeError as e:
        raise CaptureError(f"{path}: garbled: not ASCII text ({e})") from None
    if not text.endswith("\n"):
        raise CaptureError(f"{path}: truncated: the last line has no end")
    lines = text.split("\n")[:-1]
    header_seen = False
    end_count = None
    vin, code = [], []
    for n, line in enumerate(lines, start=1):
        s = line.strip()
        if end_count is not None:
            if s and not s.startswith("#"):
                raise CaptureError(f"{path}:{n}: garbled: data after the '# end' line")
            continue
        if s.startswith("#"):
            f = s[1:].split()
            if f and f[0] == "end":
                if len(f) != 2 or not f[1].isdigit():
                    raise CaptureError(f"{path}:{n}: garbled end line: {s!r}")
                end_count = int(f[1])
            continue
        if not header_seen:
            if [c.strip() for c in s.split(",")] != ["vin", "code"]:
                raise CaptureError(f"{path}:{n}: garbled: header 'vin,code' expected, "
                                   f"got {s!r}")
            header_seen = True
            continue
        cells = s.split(",")
        if len(cells) != 2:
            raise CaptureError(f"{path}:{n}: garbled: two fields expected, got {s!r}")
        try:
            v = float(cells[0])
            c = int(cells[1])
        except ValueError:
            raise CaptureError(f"{path}:{n}: garbled: not 'number,integer': {s!r}") from None
        if not math.isfinite(v):
            raise CaptureError(f"{path}:{n}: garbled: vin is not finite: {s!r}")
        if not 0 <= c < N_CODES:
            raise CaptureError(f"{path}:{n}: garbled: code {c} outside 0..{N_CODES - 1}")
        if vin and v <= vin[-1]:
            raise CaptureError(f"{path}:{n}: garbled: vin {v} does not increase "
                               f"(previous {vin[-1]})")
        vin.append(v)
        code.append(c)
    if not header_seen:
        raise CaptureError(f"{path}: truncated: no 'vin,code' header")
    if end_count is None:
        raise CaptureError(f"{path}: truncated: no '# end N' line after {len(vin)} rows")
    if end_count != len(vin):
        raise CaptureError(f"{path}: truncated: {len(vin)} rows, the end line says "
                           f"{end_count}")
    if len(vin) < 2:
        raise CaptureError(f"{path}: truncated: fewer than two rows")
    return np.array(vin), np.array(code, dtype=int)


def write_capture(path, vin, code, source):
    """A capture file in the format read_capture reads; `source` names what made it."""
    with open(path, "w", encoding="ascii") as f:
        f.write(f"# rapdual capture, generated by {source}\n")
        f.write("vin,code\n")
        for v, c in zip(vin, code):
            f.write(f"{v:.9f},{int(c)}\n")
        f.write(f"# end {len(vin)}\n")


def analyse_capture(path, lsb=LSB):
    vin, code = read_capture(path)
    return analyse(transitions_from_sweep(vin, code), lsb)
