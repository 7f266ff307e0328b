#!/usr/bin/env python3
"""datasheet_plots: the datasheet's plots from the records of a sign-off run.

Usage: python3 tools/datasheet_plots.py SPEC_DIR [OUT_DIR]

SPEC_DIR is the `spec` folder of a signoff run of signoff/wigtrim.toml
(build/signoff/wigtrim/spec after `signoff run`), which holds each bench's
run folders: tester/CORNER/ (bode.dat, trim.dat, hd3.dat, noise.dat and the
tester's printed figures in command.log) and f0_step/typ*/ (run.log with one
'f0_at_code CODE KHZ' line a code). OUT_DIR defaults to doc/plots. Every
plot is of the schematic (the tester's runs and f0_step in wigtrim.toml).

Writes: bode.png (OUT/IN at the trimmed codes, every corner), trim.png (the
code in use against reference cycles from the release), f0_code.png (the
gm3 integrator's unity-gain frequency against the code, every mismatch
sample at typ), hd3.png (spectrum of OUTP-OUTN for 20 mV at f0, fast_hot),
noise.png (output noise density, every corner; a .noise estimate).
A missing or garbled record stops the script (no plot is drawn from a part).
"""
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wigmeas as wm  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typ", "slow", "fast", "slow_cold", "fast_hot")
FREF = 500e3
VDD = {"typ": 1.20, "slow": 1.14, "fast": 1.26, "slow_cold": 1.14, "fast_hot": 1.14}


def figures(folder):
    """The tester's printed figures (its command.log)."""
    return wm.read_figures(os.path.join(folder, "command.log"), ("code", "qcode", "f0_khz"))


def main(spec, out):
    os.makedirs(out, exist_ok=True)
    tester = {c: os.path.join(spec, "tester", c) for c in CORNERS}
    figs = {c: figures(tester[c]) for c in CORNERS}

    # OUT/IN magnitude and phase at the trimmed codes
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for c in CORNERS:
        f, db, deg = wm.read_wrdata(os.path.join(tester[c], "bode.dat"), 3)
        lab = f"{c}: code {int(figs[c]['code'])}, Q code {int(figs[c]['qcode'])}, f0 {figs[c]['f0_khz']:.1f} kHz"
        ax1.semilogx(f / 1e3, db, label=lab)
        ax2.semilogx(f / 1e3, deg)
    ax1.set_ylabel("|OUT/IN|, dB")
    ax1.set_ylim(-20, 12)
    ax1.legend(fontsize=7)
    ax1.grid(True, which="both", lw=0.3)
    ax2.set_ylabel("phase, degrees")
    ax2.set_xlabel("frequency, kHz")
    ax2.grid(True, which="both", lw=0.3)
    ax1.set_title("OUT/IN after both trims (tester, schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "bode.png"), dpi=90)
    plt.close(fig)

    # code against reference cycle during the trim
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for c in CORNERS:
        cols = wm.read_wrdata(os.path.join(tester[c], "trim.dat"), 14)
        t_rel = wm.rising_edges(cols[0], cols[2], VDD[c] / 2)
        if t_rel.size != 1:
            raise wm.MeasureError(f"{c}: RST_N release not found once in trim.dat")
        n, codes = wm.code_at_edges(cols[0], cols[1], cols[5:12], VDD[c] / 2, float(t_rel[0]))
        ax.step(n, codes, where="post", label=f"{c} (ends at {int(figs[c]['code'])})")
    ax.set_xlabel("reference cycles after the release of RST_N")
    ax.set_ylabel("f0 code in use (CODE_OUT)")
    ax.set_title("On-chip f0 trim from reset, 60 mV reference (tester, schematic)", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "trim.png"), dpi=90)
    plt.close(fig)

    # f0 against code (f0_step, every mismatch sample at typ)
    logs = sorted(glob.glob(os.path.join(spec, "f0_step", "typ*", "**", "run.log"), recursive=True))
    if not logs:
        raise wm.MeasureError(f"no f0_step run.log under {spec}/f0_step/typ*")
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for log in logs:
        pts = re.findall(r"^f0_at_code (\d+) ([-+0-9.eE]+)$", open(log).read(), re.M)
        if len(pts) < 88:
            raise wm.MeasureError(f"{log}: {len(pts)} 'f0_at_code' lines, want 88")
        code = np.array([int(p[0]) for p in pts[:88]])
        f0 = np.array([float(p[1]) for p in pts[:88]])
        ax.plot(code, f0, lw=0.5, color="tab:blue")
    ax.plot(code, f0[code == 72][0] * code / 72, "k--", lw=0.8, label="proportional to the code through 72")
    ax.set_xlabel("f0 code")
    ax.set_ylabel("gm3/(2 pi C2), kHz")
    ax.set_title(f"gm3 integrator against the code, {len(logs)} run(s) of f0_step at typ, mismatch samples (schematic)", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "f0_code.png"), dpi=90)
    plt.close(fig)

    # HD3 spectrum at fast_hot: the tester's last whole cycles, 64 points a cycle
    c = "fast_hot"
    t, v = wm.read_wrdata(os.path.join(tester[c], "hd3.dat"), 2)
    f0 = figs[c]["f0_khz"] * 1e3
    ncyc = int(np.floor((t[-1] - t[0]) * f0 + 1e-6))
    ncyc = min(ncyc, 4)
    span = ncyc / f0
    tu = t[-1] - span + np.arange(64 * ncyc) * span / (64 * ncyc)
    vu = np.interp(tu, t, v)
    spec_db = 20 * np.log10(np.abs(np.fft.rfft(vu - vu.mean())) + 1e-30)
    harm = np.arange(1, 11)
    lev = spec_db[harm * ncyc] - spec_db[ncyc]
    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    ax.stem(harm, lev, bottom=-120)
    ax.set_ylim(-120, 5)
    ax.set_xlabel("harmonic of f0")
    ax.set_ylabel("dBc")
    ax.set_title(f"OUTP-OUTN, 20 mV at f0 = {f0 / 1e3:.1f} kHz, {c}: HD3 {lev[2]:.1f} dBc "
                 f"(tester, schematic, last {ncyc} cycles)", fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "hd3.png"), dpi=90)
    plt.close(fig)

    # output noise density
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for c in CORNERS:
        fn, dn = wm.read_wrdata(os.path.join(tester[c], "noise.dat"), 2)
        tot = wm.integrate_noise(fn, dn, 1e3, 5e6) * 1e6
        ax.loglog(fn / 1e3, dn * 1e9, label=f"{c}: {tot:.1f} uVrms, 1 kHz-5 MHz")
    ax.set_xlabel("frequency, kHz")
    ax.set_ylabel("OUTP-OUTN noise, nV/sqrt(Hz)")
    ax.set_title("Output noise at the trimmed codes (.noise estimate, tester, schematic)", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "noise.png"), dpi=90)
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else "doc/plots")
    except wm.MeasureError as e:
        sys.exit(f"datasheet_plots: {e}")
