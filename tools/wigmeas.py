"""wigmeas: the wigtrim benches' own measurements.

Each function states its equation. Every one raises MeasureError on missing,
short or garbled data rather than return a number it could not measure.
"""
import math
import re

import numpy as np


class MeasureError(ValueError):
    """A measurement that could not be made from the data given."""


def _finite(name, *arrays):
    out = []
    for a in arrays:
        a = np.asarray(a, dtype=float)
        if a.ndim != 1 or a.size == 0:
            raise MeasureError(f"{name}: empty or not one-dimensional data")
        if not np.all(np.isfinite(a)):
            raise MeasureError(f"{name}: data holds NaN or inf")
        out.append(a)
    if len({a.size for a in out}) != 1:
        raise MeasureError(f"{name}: columns of unequal length")
    return out


def read_wrdata(path, ncols):
    """Read an ngspice `wrdata` file: rows of x1 y1 x2 y2 ... (x repeated per
    vector). Returns a list of ncols numpy columns (x first, then each y).
    A missing file, a short row or a word that is not a number fails."""
    rows = []
    try:
        fh = open(path)
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    with fh:
        for n, line in enumerate(fh, 1):
            words = line.split()
            if not words:
                continue
            try:
                vals = [float(w) for w in words]
            except ValueError as e:
                raise MeasureError(f"{path}:{n}: not a number in {line.strip()!r}") from e
            if len(vals) < 2 * (ncols - 1):
                raise MeasureError(f"{path}:{n}: {len(vals)} columns, want {2 * (ncols - 1)}")
            rows.append([vals[0]] + vals[1::2][: ncols - 1])
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    arr = np.array(rows)
    return [arr[:, k] for k in range(ncols)]


def f0_q_from_ac(freq, mag):
    """Centre frequency and Q of a bandpass from an AC sweep.

    f0 is the peak of |H|, refined by a parabola through the three points
    around the largest sample in (log f, dB). Q = f0 / (f_hi - f_lo), where
    f_lo < f0 < f_hi are the -3 dB points, found by linear interpolation of dB
    against log f. Returns (f0, q, peak magnitude). Both -3 dB points must lie
    inside the sweep."""
    f, m = _finite("f0_q_from_ac", freq, mag)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("f0_q_from_ac: frequencies must be positive and rising")
    if np.any(m <= 0):
        raise MeasureError("f0_q_from_ac: magnitude must be positive")
    db = 20 * np.log10(m)
    lf = np.log10(f)
    k = int(np.argmax(db))
    if k == 0 or k == len(f) - 1:
        raise MeasureError("f0_q_from_ac: the peak lies at the edge of the sweep")
    x0, x1, x2 = lf[k - 1 : k + 2]
    y0, y1, y2 = db[k - 1 : k + 2]
    den = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / den
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / den
    if a < 0:
        xp = -b / (2 * a)
        xp = min(max(xp, x0), x2)
        yp = y1 + (a * xp * xp + b * xp) - (a * x1 * x1 + b * x1)
    else:
        xp, yp = x1, y1
    f0 = 10 ** xp
    lvl = yp - 20 * math.log10(math.sqrt(2))
    lo = np.where(db[: k + 1] < lvl)[0]
    hi = np.where(db[k:] < lvl)[0]
    if lo.size == 0 or hi.size == 0:
        raise MeasureError("f0_q_from_ac: a -3 dB point lies outside the sweep")
    i = lo[-1]
    flo = 10 ** np.interp(lvl, [db[i], db[i + 1]], [lf[i], lf[i + 1]])
    j = k + hi[0]
    fhi = 10 ** np.interp(lvl, [db[j], db[j - 1]], [lf[j], lf[j - 1]])
    return f0, f0 / (fhi - flo), 10 ** (yp / 20)


def harmonic_dbc(t, y, f, ncycles, order=3):
    """Level of harmonic `order` against the fundamental, in dBc, from the last
    `ncycles` whole cycles of a transient: the record is resampled on 64
    points a cycle (linear interpolation of ngspice's uneven time steps) and
    the DFT taken at f and order x f, which fall on exact bins."""
    t, y = _finite("harmonic_dbc", t, y)
    if f <= 0 or ncycles < 1 or int(ncycles) != ncycles:
        raise MeasureError("harmonic_dbc: need f > 0 and a whole number of cycles")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("harmonic_dbc: time must rise")
    span = ncycles / f
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasureError("harmonic_dbc: record shorter than the cycles asked for")
    n = 64 * int(ncycles)
    tu = t[-1] - span + np.arange(n) * span / n
    yu = np.interp(tu, t, y)
    spec = np.fft.rfft(yu - yu.mean())
    a1 = abs(spec[int(ncycles)])
    ak = abs(spec[int(ncycles) * order])
    if a1 <= 0:
        raise MeasureError("harmonic_dbc: no fundamental")
    return 20 * math.log10(max(ak, 1e-30) / a1)


def integrate_noise(freq, density, f_lo, f_hi):
    """RMS of a noise density (V/sqrt(Hz)) from f_lo to f_hi:
    sqrt(integral of density^2 df), trapezoidal in linear f, with the ends
    interpolated. The sweep must cover [f_lo, f_hi]."""
    f, d = _finite("integrate_noise", freq, density)
    if np.any(np.diff(f) <= 0) or np.any(d < 0):
        raise MeasureError("integrate_noise: frequencies must rise and density be >= 0")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise MeasureError("integrate_noise: sweep does not cover the band")
    psd = d * d
    inside = (f > f_lo) & (f < f_hi)
    ff = np.concatenate(([f_lo], f[inside], [f_hi]))
    pp = np.concatenate(([np.interp(f_lo, f, psd)], psd[inside], [np.interp(f_hi, f, psd)]))
    return math.sqrt(float(np.sum((pp[1:] + pp[:-1]) / 2 * np.diff(ff))))


def step_stats(codes, f0):
    """Largest and smallest f0 step over consecutive codes, in %:
    step(k) = 100 (f0(k) / f0(k-1) - 1). Codes must be consecutive integers.
    Returns (max_step_pct, min_step_pct)."""
    c, v = _finite("step_stats", codes, f0)
    if c.size < 2:
        raise MeasureError("step_stats: need two codes at least")
    order = np.argsort(c)
    c, v = c[order], v[order]
    if np.any(np.diff(c) != 1) or np.any(c != np.round(c)):
        raise MeasureError("step_stats: codes are not consecutive integers")
    if np.any(v <= 0):
        raise MeasureError("step_stats: f0 must be positive")
    steps = 100 * (v[1:] / v[:-1] - 1)
    return float(steps.max()), float(steps.min())


def qcode_two_point(q1, g1, q2, g2, q_target=3.0, qmax=63):
    """Q code from the peak gain at two Q codes. gm2 is linear in the code, so
    1/G = alpha q + beta; alpha and beta from (q1, G1) and (q2, G2); the code
    for G = q_target is round((1/q_target - beta) / alpha). Raises when the gain
    does not fall as the code rises, or the code is outside 0..qmax."""
    vals = [q1, g1, q2, g2]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in vals):
        raise MeasureError("qcode_two_point: garbled input")
    if q1 == q2 or g1 <= 0 or g2 <= 0:
        raise MeasureError("qcode_two_point: need two codes and positive gains")
    alpha = (1 / g2 - 1 / g1) / (q2 - q1)
    beta = 1 / g1 - alpha * q1
    if alpha <= 0:
        raise MeasureError("qcode_two_point: peak gain does not fall as the Q code rises")
    q = round((1 / q_target - beta) / alpha)
    if q < 0 or q > qmax:
        raise MeasureError(f"qcode_two_point: code {q} outside 0..{qmax}")
    return int(q)


def mean_power(t, i, vdd, t0, t1):
    """Mean supply power vdd x mean(i) over [t0, t1], the current averaged as
    its time integral (trapezoid) over the window. i is the current drawn
    from the supply (positive)."""
    t, i = _finite("mean_power", t, i)
    if not t0 < t1 or t[0] > t0 or t[-1] < t1:
        raise MeasureError("mean_power: window not inside the record")
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    ii = np.interp(tt, t, i)
    return vdd * float(np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(tt))) / (t1 - t0)


def rising_edges(t, y, vth):
    """Times where y crosses vth upward, linearly interpolated."""
    t, y = _finite("rising_edges", t, y)
    k = np.where((y[:-1] < vth) & (y[1:] >= vth))[0]
    return t[k] + (vth - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def crossings(t, y, vth):
    """Times where y crosses vth either way, sorted, linearly interpolated."""
    return np.sort(np.concatenate((rising_edges(t, y, vth), rising_edges(t, -y, -vth))))


def cycles_between(t, clk, vth, t_start, t_end):
    """Reference cycles from t_start to t_end: the clock's rising edges in
    (t_start, t_end]."""
    if not t_start < t_end:
        raise MeasureError("cycles_between: end before start")
    e = rising_edges(t, clk, vth)
    return int(np.count_nonzero((e > t_start) & (e <= t_end)))


def changes_off_edge(t, y, clk, vth, window):
    """Count the changes of a flip-flop output y (crossings of vth either
    way) that do not follow a rising edge of clk within `window` seconds:
    a clocked output may change only just after its clock edge."""
    t, y, clk = _finite("changes_off_edge", t, y, clk)
    if window <= 0:
        raise MeasureError("changes_off_edge: window must be positive")
    ev = crossings(t, y, vth)
    edges = rising_edges(t, clk, vth)
    if ev.size == 0:
        return 0
    k = np.searchsorted(edges, ev) - 1
    late = ev - edges[np.maximum(k, 0)]
    return int(np.count_nonzero((k < 0) | (late > window)))


def edge_ripple(t, v, edges, before, after):
    """Peak-to-peak of v in the window [e - before, e + after] around each
    edge time e (a supply's ripple at a comparator's edges): max(v) - min(v)
    over the record points in the window and v interpolated at its two ends.
    Returns one value an edge, in the edges' order. A window that leaves the
    record fails."""
    t, v = _finite("edge_ripple", t, v)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("edge_ripple: no edges, or edges garbled")
    if before < 0 or after <= 0:
        raise MeasureError("edge_ripple: the window must have a positive length after the edge")
    if np.any(np.diff(t) < 0):
        raise MeasureError("edge_ripple: time not increasing")
    out = []
    for e in edges:
        a, b = e - before, e + after
        if a < t[0] or b > t[-1]:
            raise MeasureError(f"edge_ripple: the window at {e:.6g} s leaves the record")
        inside = v[(t > a) & (t < b)]
        ends = np.interp([a, b], t, v)
        w = np.concatenate((inside, ends))
        out.append(float(w.max() - w.min()))
    return np.array(out)


def code_of(bits, i, vth):
    """The binary code on `bits` (LSB first) at record point i."""
    return sum(int(b[i] > vth) << k for k, b in enumerate(bits))


def code_at_edges(t, clk, bits, vth, t_start, before=5e-9):
    """The binary code on `bits` (LSB first) sampled `before` seconds ahead of
    each rising clk edge after t_start: the code in use when that edge came.
    Returns (n, codes) with n = 1, 2, ... counting the edges."""
    t, clk = _finite("code_at_edges", t, clk)
    bits = _finite("code_at_edges", t, *bits)[1:]
    if not bits:
        raise MeasureError("code_at_edges: no bit columns")
    edges = rising_edges(t, clk, vth)
    edges = edges[edges > t_start]
    if edges.size == 0:
        raise MeasureError("code_at_edges: no clock edge after the start")
    codes = []
    for e in edges:
        i = max(int(np.searchsorted(t, e - before)) - 1, 0)
        codes.append(code_of(bits, i, vth))
    return np.arange(1, len(codes) + 1), np.array(codes)


def codes_before(t, bits, vth, t_end):
    """The set of binary codes on `bits` (LSB first) at every record point
    before t_end: a code held throughout gives one element."""
    t = _finite("codes_before", t)[0]
    bits = _finite("codes_before", t, *bits)[1:]
    if not bits:
        raise MeasureError("codes_before: no bit columns")
    idx = np.where(t < t_end)[0]
    if idx.size == 0:
        raise MeasureError("codes_before: no record point before the end")
    return {code_of(bits, i, vth) for i in idx}


def edge_phase(t, clk, d, vth, f, t_start):
    """The phase a flip-flop sees at each rising clk edge after t_start:
    phi = 2 pi f (t_clk - t_d) in radians, where t_d is the rising edge of d
    nearest to t_clk (within half a period 1 / (2 f)); positive when d rose
    first (d leads, the flip-flop samples 1). Returns (t_clk, phi), one row
    an edge; an edge with no d edge within half a period fails."""
    t, clk, d = _finite("edge_phase", t, clk, d)
    if f <= 0:
        raise MeasureError("edge_phase: the frequency must be positive")
    ec = rising_edges(t, clk, vth)
    ec = ec[ec > t_start]
    ed = rising_edges(t, d, vth)
    if ec.size == 0 or ed.size == 0:
        raise MeasureError("edge_phase: no clock edge after the start, or no data edge")
    half = 0.5 / f
    phi = []
    for e in ec:
        k = int(np.argmin(np.abs(ed - e)))
        if abs(ed[k] - e) >= half:
            raise MeasureError(f"edge_phase: no data edge within half a period of the clock edge at {e:.6g} s")
        phi.append(2 * math.pi * f * (e - ed[k]))
    return ec, np.array(phi)


def settle_count(residuals, tol):
    """The first m (1-based) from which |residuals[m-1:]| all stay under
    tol: the cycles after a step until the phase is settled within tol.
    A sequence whose last value is not under tol has not settled in the
    record, and fails."""
    r = _finite("settle_count", residuals)[0]
    if not tol > 0:
        raise MeasureError("settle_count: the tolerance must be positive")
    over = np.where(np.abs(r) >= tol)[0]
    if over.size == 0:
        return 1
    if over[-1] == r.size - 1:
        raise MeasureError("settle_count: not settled within the record")
    return int(over[-1]) + 2


def read_figures(path, need=()):
    """The `name = number` lines of a bench's printed output (one figure a
    line, as signoff reads them). Every name in `need` must be there."""
    try:
        text = open(path).read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    out = {}
    for m in re.finditer(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$", text, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError as e:
            raise MeasureError(f"{path}: {m.group(1)} is not a number: {m.group(2)!r}") from e
    for name in need:
        if name not in out:
            raise MeasureError(f"{path}: no '{name} = ' line")
    return out
