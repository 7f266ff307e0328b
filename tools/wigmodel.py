"""wigmodel: the measurements of the bench `model` (benches/model.py).

From block runs to the parameters of the real-number model
(model/wigtrim_model.sv), and the model's transfer function from its pulse
response. Each function states its equation and raises ModelError on
missing, short or garbled data rather than return a number it could not
measure.
"""
import math
import re

import numpy as np


class ModelError(ValueError):
    """A measurement that could not be made from the data given."""


class Figures(dict):
    """Figures read from a log; a missing name is a ModelError."""

    def __init__(self, source, *args):
        super().__init__(*args)
        self.source = source

    def __missing__(self, key):
        raise ModelError(f"{self.source}: no figure {key}")


_ECHO = re.compile(r"^fig\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_echo(path):
    """Figures that a run printed as `fig name = value`, one a line (the
    prefix keeps them apart from ngspice's own `name = value` lines of .meas
    and echo). Other lines are ignored; a name given twice, or a value that is not a finite number,
    fails. A missing file fails."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as e:
        raise ModelError(f"cannot read {path}: {e}") from e
    out = Figures(path)
    for n, line in enumerate(text.splitlines(), 1):
        m = _ECHO.match(line)
        if not m:
            continue
        name, word = m.groups()
        try:
            val = float(word)
        except ValueError as e:
            raise ModelError(f"{path}:{n}: {name} is not a number: {word!r}") from e
        if not math.isfinite(val):
            raise ModelError(f"{path}:{n}: {name} = {word}")
        if name in out:
            raise ModelError(f"{path}:{n}: {name} given twice")
        out[name] = val
    return out


def _y(fig, state, arr, name):
    return complex(fig[f"s{state}_{arr}_{name}_re"], fig[f"s{state}_{arr}_{name}_im"])


def bits_from_yparams(fig, f):
    """Per-bit parameters from the two-port admittances of gm_array7 (a7) and
    gm_array6 (a6) at frequency f (per side; currents into the block).
    State 0 has every bit off, state k + 1 bit k alone on; d = on less off.
      gm_array7: the transconductance seen in the filter, g = y21 - y12 (the
      gate-drain feedthrough cancels there between gm3 and gm4); its lag
      taken as one pole over the whole array, tau = -Im(G) / (w Re(G)) with
      G the sum over the bits (0 for a lead); gm7 = |d g| sqrt(1 + (w tau)^2);
      ci7 = Im(d y11) / w; co7 = Im(d y22) / w; go7 = Re(d y22).
      gm_array6 with its inputs on its outputs: Y = y11 + y12 + y21 + y22;
      g6 = Re(d Y); c6 = Im(d Y) / w; ci6 = Im(d y11) / w (V2's dummy).
    Returns the model's parameter names and values (tau_ns among them)."""
    if not f > 0:
        raise ModelError("bits_from_yparams: frequency must be positive")
    w = 2 * math.pi * f
    out = {}
    y0 = {n: _y(fig, 0, "a7", n) for n in ("y11", "y12", "y21", "y22")}
    gsum = 0j
    dg = []
    for k in range(7):
        yk = {n: _y(fig, k + 1, "a7", n) for n in ("y11", "y12", "y21", "y22")}
        g = (yk["y21"] - yk["y12"]) - (y0["y21"] - y0["y12"])
        if g.real <= 0:
            raise ModelError(f"bits_from_yparams: gm_array7 bit {k} has no positive gm ({g})")
        dg.append(g)
        gsum += g
        out[f"ci7_b{k}_f"] = (yk["y11"] - y0["y11"]).imag / w
        out[f"co7_b{k}_f"] = (yk["y22"] - y0["y22"]).imag / w
        out[f"go7_b{k}_s"] = (yk["y22"] - y0["y22"]).real
    tau = max(0.0, -gsum.imag / (w * gsum.real))
    out["tau_ns"] = tau * 1e9
    for k in range(7):
        out[f"gm7_b{k}_s"] = abs(dg[k]) * math.sqrt(1 + (w * tau) ** 2)
    y0 = {n: _y(fig, 0, "a6", n) for n in ("y11", "y12", "y21", "y22")}
    one0 = sum(y0.values())
    for k in range(6):
        yk = {n: _y(fig, k + 1, "a6", n) for n in ("y11", "y12", "y21", "y22")}
        d = sum(yk.values()) - one0
        if d.real <= 0:
            raise ModelError(f"bits_from_yparams: gm_array6 bit {k} has no positive conductance ({d})")
        out[f"g6_b{k}_s"] = d.real
        out[f"c6_b{k}_f"] = d.imag / w
        out[f"ci6_b{k}_f"] = (yk["y11"] - y0["y11"]).imag / w
    return out


def _fit_linear(w, y, tau, branch):
    """Least squares of Y = G + j w Cd + Cm (w^2 tau + j w) / (1 + w^2 tau^2)
    for fixed tau = R Cm: linear in (G, Cd, Cm). Returns (params, rms)."""
    rows_re = [np.ones_like(w), np.zeros_like(w)]
    rows_im = [np.zeros_like(w), w]
    if branch:
        den = 1 + (w * tau) ** 2
        rows_re.append(w * w * tau / den)
        rows_im.append(w / den)
    a = np.vstack([np.column_stack(rows_re), np.column_stack(rows_im)])
    b = np.concatenate([y.real, y.imag])
    sol, *_ = np.linalg.lstsq(a, b, rcond=None)
    res = a @ sol - b
    return sol, math.sqrt(float(np.mean(res ** 2)))


def fit_node(freq, y, branch=True, tol=0.02):
    """A node's admittance Y(f) (per side) fitted as
        Y = G + j w Cd + j w Cm / (1 + j w R Cm)
    (a direct capacitance, a conductance, and a capacitor bank behind a
    series resistor), or as G + j w Cd alone (branch=False). R Cm is found by
    a scan and golden-section search of the residual; G, Cd, Cm by linear
    least squares. Returns (G, Cd, Cm, R) (Cm = 0, R = 0 without a branch).
    Fails when the rms residual exceeds tol of the rms admittance, or Cd or
    Cm comes out negative."""
    f = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or f.size != y.size or f.size < (4 if branch else 2):
        raise ModelError("fit_node: too few or unequal points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))) or np.any(f <= 0):
        raise ModelError("fit_node: frequencies must be positive and values finite")
    w = 2 * math.pi * f
    scale = math.sqrt(float(np.mean(np.abs(y) ** 2)))
    if scale == 0:
        raise ModelError("fit_node: zero admittance")
    if branch:
        taus = np.logspace(-10, -6, 81)
        errs = [_fit_linear(w, y, t, True)[1] for t in taus]
        i = int(np.argmin(errs))
        lo, hi = math.log(taus[max(i - 1, 0)]), math.log(taus[min(i + 1, len(taus) - 1)])
        g = (math.sqrt(5) - 1) / 2
        for _ in range(60):
            c, d = hi - g * (hi - lo), lo + g * (hi - lo)
            if _fit_linear(w, y, math.exp(c), True)[1] < _fit_linear(w, y, math.exp(d), True)[1]:
                hi = d
            else:
                lo = c
        tau = math.exp((lo + hi) / 2)
        (gg, cd, cm), rms = _fit_linear(w, y, tau, True)
        if cm <= 0:
            raise ModelError(f"fit_node: no capacitor bank behind a resistor fits (Cm {cm:.3g})")
        r = tau / cm
    else:
        (gg, cd), rms = _fit_linear(w, y, 0.0, False)
        cm, r = 0.0, 0.0
    if cd <= 0:
        raise ModelError(f"fit_node: direct capacitance {cd:.3g} is not positive")
    if rms > tol * scale:
        raise ModelError(f"fit_node: residual {rms / scale:.2%} of the admittance, over {tol:.0%}")
    return float(gg), float(cd), float(cm), float(r)


def ls3_from_swing(fig, amp_diff, params, code=72, q=32):
    """The model's large-signal coefficient from one unit's gm and gate
    charge at 5 mV (ss) and at the trim swing (ls; amp_diff differential,
    amp_diff / 2 a side). f0 goes as sqrt(gm3 gm4 / (C1 C2)); the relative
    change of f0 at the swing is d = dgm - s dcg, with s the share of V2's
    capacitance that is not the MIM bank at `code`, QCODE `q`. The model's gm
    (1 + ls3 x^2) moves its fundamental by 0.75 ls3 X^2 at amplitude X:
    ls3 = d / (0.75 amp_diff^2)."""
    if not amp_diff > 0:
        raise ModelError("ls3_from_swing: amplitude must be positive")
    gss, gls = fig["unit_gm_ss_s"], fig["unit_gm_ls_s"]
    css, cls = fig["unit_cg_ss_f"], fig["unit_cg_ls_f"]
    if min(gss, gls, css, cls) <= 0:
        raise ModelError("ls3_from_swing: gm and gate charge must be positive")
    c2 = node_c(params, 2, code, code, q)
    share = 1 - params["c2_mim_f"] / (c2 + params["c2_mim_f"])
    d = (gls / gss - 1) - share * (cls / css - 1)
    return d / (0.75 * amp_diff ** 2)


def node_c(params, node, ca, cb, q):
    """Direct capacitance a side of node 1 (V1) or 2 (V2) at the codes, as
    the model sums it: the base (every bit off) plus each on bit's extra."""
    def s7(code, name):
        return sum(params[f"{name}_b{k}_f"] for k in range(7) if (code >> k) & 1)

    def s6(code, name):
        return sum(params[f"{name}_b{k}_f"] for k in range(6) if (code >> k) & 1)
    if node == 1:
        return params["c1_base_f"] + s7(ca, "co7") + s7(ca, "ci7") + s7(cb, "co7") + s6(q, "c6")
    if node == 2:
        return params["c2_base_f"] + s7(ca, "co7") + s7(cb, "ci7") + s6(q, "ci6")
    raise ModelError(f"node_c: no node {node}")


def write_params(path, params, source):
    """The model's parameter file: a first line naming its generator, then
    `name value` lines in name order. Every value must be a finite number."""
    lines = [f"# generated by {source}; read by model/wigtrim_model.sv (+model_params=)"]
    for name in sorted(params):
        v = params[name]
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ModelError(f"write_params: {name} = {v!r}")
        lines.append(f"{name} {v:.9e}")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def read_pulse(path, codes):
    """The model's pulse records: lines `code t vp v1` (# comments). Returns
    {code: (t, vp, v1)}; each code must be present with 100 rows at least."""
    try:
        fh = open(path)
    except OSError as e:
        raise ModelError(f"cannot read {path}: {e}") from e
    rows = {}
    with fh:
        for n, line in enumerate(fh, 1):
            line = line.split("#")[0].strip()
            if not line:
                continue
            w = line.split()
            if len(w) != 4:
                raise ModelError(f"{path}:{n}: {len(w)} columns, want 4")
            try:
                c, vals = int(w[0]), [float(x) for x in w[1:]]
            except ValueError as e:
                raise ModelError(f"{path}:{n}: not a number in {line!r}") from e
            rows.setdefault(c, []).append(vals)
    out = {}
    for c in codes:
        if len(rows.get(c, [])) < 100:
            raise ModelError(f"{path}: code {c} has {len(rows.get(c, []))} rows")
        a = np.array(rows[c])
        out[c] = (a[:, 0], a[:, 1], a[:, 2])
    return out


def transfer_from_pulse(t, x, y, freq, settle=1e-4):
    """Y(f) / X(f) of a linear system from its response y to an input pulse
    x, both sampled together on a uniform time grid: the ratio of the two
    discrete Fourier sums sum(v e^(-j 2 pi f t)) at each frequency. Both
    records must start and end at rest: the last tenth of each under
    `settle` of its peak (a truncated response would bias the ratio)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    f = np.asarray(freq, dtype=float)
    if t.ndim != 1 or t.size < 100 or x.size != t.size or y.size != t.size:
        raise ModelError("transfer_from_pulse: records too short or of unequal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("transfer_from_pulse: records hold NaN or inf")
    dt = np.diff(t)
    if np.any(dt <= 0) or (dt.max() - dt.min()) > 1e-6 * dt.mean():
        raise ModelError("transfer_from_pulse: time grid is not uniform and rising")
    tail = t.size // 10
    for name, v in (("input", x), ("output", y)):
        pk = np.max(np.abs(v))
        if pk == 0:
            raise ModelError(f"transfer_from_pulse: the {name} is zero")
        if np.max(np.abs(v[-tail:])) > settle * pk or abs(v[0]) > settle * pk:
            raise ModelError(f"transfer_from_pulse: the {name} is not at rest at the record's ends")
    e = np.exp(-2j * np.pi * np.outer(f, t - t[0]))
    xs = e @ x
    if np.any(np.abs(xs) < 1e-9 * np.max(np.abs(xs))):
        raise ModelError("transfer_from_pulse: the pulse has no energy at some frequency")
    return (e @ y) / xs


def worst_err_pct(pairs):
    """The worst absolute error 100 |model / reference - 1| over (model,
    reference) pairs. Every value must be positive and finite."""
    if not pairs:
        raise ModelError("worst_err_pct: no pairs")
    worst = None
    for m, r in pairs:
        if not (isinstance(m, (int, float)) and isinstance(r, (int, float))
                and math.isfinite(m) and math.isfinite(r) and m > 0 and r > 0):
            raise ModelError(f"worst_err_pct: bad pair ({m!r}, {r!r})")
        e = abs(m / r - 1) * 100
        worst = e if worst is None else max(worst, e)
    return worst


def mc_stats(errs_pct, ok, limits=(4.0, 3.0)):
    """Statistics of trimmed f0 errors (%, signed) over Monte Carlo draws.
    ok[i] is False for a draw whose trim did not finish (no DONE, or ERR);
    such a draw counts as a miss at every limit and is left out of the
    moments. Returns a dict: n, n_ok, mean, sigma (sample, n_ok - 1), lo3 and
    hi3 (mean -+ 3 sigma), abs3 (max(|lo3|, |hi3|)), worst (largest |error|),
    and yield_<limit> (fraction of all draws with |error| <= limit)."""
    e = np.asarray(errs_pct, dtype=float)
    k = np.asarray(ok, dtype=bool)
    if e.ndim != 1 or e.size != k.size or e.size < 2:
        raise ModelError("mc_stats: need two draws at least, with one flag each")
    if not np.all(np.isfinite(e[k])):
        raise ModelError("mc_stats: an error of a finished draw is not finite")
    good = e[k]
    if good.size < 2:
        raise ModelError("mc_stats: fewer than two finished draws")
    mean, sd = float(good.mean()), float(good.std(ddof=1))
    out = {"n": int(e.size), "n_ok": int(good.size), "mean": mean, "sigma": sd,
           "lo3": mean - 3 * sd, "hi3": mean + 3 * sd,
           "abs3": max(abs(mean - 3 * sd), abs(mean + 3 * sd)),
           "worst": float(np.max(np.abs(good)))}
    for lim in limits:
        out[f"yield_{lim:g}"] = float(np.count_nonzero(k & (np.abs(np.where(k, e, 0)) <= lim)) / e.size)
    return out
