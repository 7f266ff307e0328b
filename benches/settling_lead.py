#!/usr/bin/env python3
"""settling_lead: how many reference cycles each decision of the trim needs
before the phase flip-flop sees a settled phase, on the whole circuit.

The analog top (spice/wigtrim.spice: rail, filter, comparators A and B, the
buffer, V2's dummies, the phase flip-flop) at QCODE 32 with the 60 mV
reference at 500 kHz, as in the tester's trim, but the code buses driven by
sources (no logic): they step along the search path that trim_sar takes to
a target code, one segment of L reference cycles a decision:
  segment 0: code 64 (the first trial, held from the operating point; the
             reference starts at t = 0),
  segments 1-6: the trials of bits 5 to 0 (each bit kept while the trial is
             at or below the target: the floor search),
  segment 7: the rounding decision (gm1 and gm3 at c + 1, gm4 at c),
  segments 8, 9: the target code and the code above it (the LSB's phase;
             126 and 127 for a target of 127).
The code changes 100 ns after a rising zero crossing of the reference (after
comparator A's edge at every corner; the logic changes it 1-2 ns after that
edge, 0.03 cycles earlier).
At each rising edge of ref_sq (A's output: the flip-flop's clock) the phase
of out_sq (B's output: its D) is phi = 2 pi fref (t_ref - t_out), positive
when the output leads (tools/wigmeas.edge_phase). m-th edge of a segment =
the flip-flop's sample m cycles after the code changed. Settled phase of a
segment: the mean of its edges L - 2 and L - 1 (at edge L a lagging B edge
falls after the next code change, 100 ns later). LSB: |settled(c + 1) - settled(c)|
at the target. Each segment's count: the first m from which the phase stays
within a tenth of the LSB of its settled value (wigmeas.settle_count); the
count a decision needs: that m + 1 (rtl/trim_sar.sv reads the vote of edge
E(j) from the sample of E(j - 1)).
Simulation: the tester's first try (backward Euler, reltol 1e-3, rshunt
1e10, largest step 5 ns) with trtol 1 as the tester has it (there ngspice
sets it for the XSPICE logic; here `.options trtol=1`), the same run again
with a 20 ns largest step if it stops with 'timestep too small' (the
tester's first retry; doc/failures.md, entries 40 and 43).
Target: the corner's trimmed code (TARGET below), or --target N.
Prints name = value; exits non-zero when a simulation or a measurement fails.
"""
import os
import resource
import subprocess
import sys
import time

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
import numpy as np  # noqa: E402
import wigbench as wb  # noqa: E402
import wigmeas as wm  # noqa: E402

FREF = 500e3          # reference, Hz
VREF_PK = 0.060       # reference, differential peak, V
QCODE = 32            # Q code during the trim
L = 10                # reference cycles a segment
T_CHANGE = 100e-9     # code change after the reference's rising zero crossing
RSRC = 1e3            # source resistance a side
# The tester's trimmed codes in the clean-clone CI run at 915e621 (schematic
# with the drawn gm3 core's extraction grouped by 8, no mismatch)
TARGET = {"typ": 76, "slow": 92, "fast": 64, "slow_cold": 64, "fast_hot": 95}
TRIES = ("10n {t} 0 5n", "10n {t} 0 20n")

RUN = wb.Run("settling_lead")
WORK, HEADER, NETLIST, VDD = RUN.work, RUN.header, RUN.netlist, RUN.vdd
fig = wb.fig


def search_path(target):
    """Segments (code_a, code_b) of trim_sar's floor search to `target`,
    then the two codes of the LSB."""
    if not 1 <= target <= 127:
        sys.exit(f"settling_lead: target {target} outside 1..127")
    segs, c = [], 0
    for k in range(6, -1, -1):
        trial = c | (1 << k)
        segs.append((trial, trial))
        if trial <= target:
            c = trial
    segs.append((min(c + 1, 127), c))
    lo = target if target < 127 else 126
    segs += [(lo, lo), (lo + 1, lo + 1)]
    return segs


def code_sources(segs):
    """PWL sources of both code buses: 2 ns ramps through 100 ohm."""
    out = []
    for bus, col in (("a", 0), ("b", 1)):
        for k in range(7):
            v = [VDD * ((s[col] >> k) & 1) for s in segs]
            pts = [f"0 {v[0]:g}"]
            for j in range(1, len(segs)):
                if v[j] != v[j - 1]:
                    tc = j * L / FREF + T_CHANGE
                    pts.append(f"{tc:.10g} {v[j - 1]:g} {tc + 2e-9:.10g} {v[j]:g}")
            out.append(f"V{bus}{k} {bus}s{k} 0 PWL({' '.join(pts)})\nR{bus}{k} {bus}s{k} {bus}{k} 100")
    return "\n".join(out)


def deck(segs, tran):
    t_end = len(segs) * L / FREF + 4 * T_CHANGE
    return f"""settling_lead: the trim's search path on code sources, phase at the flip-flop
{wb.top_head(RUN, ROOT, QCODE)}{wb.steady_supplies(RUN)}{wb.source(f"SIN(0 {VREF_PK / 2} {FREF})", f"SIN(0 {-VREF_PK / 2} {FREF})", RSRC)}Vrst rst_n 0 {VDD}
{code_sources(segs)}
.save v(ref_sq) v(xtop.out_sq)
.options method=gear maxord=1 reltol=1e-3 rshunt=1e10 trtol=1
.control
tran {tran.format(t=f"{t_end:.10g}")}
rusage all
wrdata lead.dat v(ref_sq) v(xtop.out_sq)
.endc
.end
"""


def run(text):
    """Run the deck with each try's step until one finishes; returns the
    number of retries."""
    path, log = os.path.join(WORK, "lead.sp"), os.path.join(WORK, "lead.log")
    for n, tran in enumerate(TRIES):
        with open(path, "w") as fh:
            fh.write(text(tran))
        with open(log, "w") as fh:
            r = subprocess.run(["ngspice", "-b", path], cwd=WORK, stdout=fh, stderr=subprocess.STDOUT)
        body = open(log).read().lower()
        bad = [ln for ln in body.splitlines()
               if ln.startswith(("error", "fatal")) or "simulation interrupted" in ln
               or "timestep too small" in ln]
        if r.returncode == 0 and not bad:
            return n
        if not any("timestep too small" in ln for ln in bad) or n + 1 == len(TRIES):
            sys.exit(f"settling_lead: ngspice failed (exit {r.returncode}): {bad[:3]}; see {log}")
        os.replace(log, os.path.join(WORK, f"lead.stalled{n}.log"))
    return len(TRIES) - 1


def main():
    t0 = time.time()
    RUN.spiceinit()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if "--target" in sys.argv[1:]:
        target = int(sys.argv[sys.argv.index("--target") + 1])
    elif corner in TARGET:
        target = TARGET[corner]
    else:
        sys.exit(f"settling_lead: no target code for corner {corner!r}; give --target N")
    segs = search_path(target)
    fig("target", target)
    fig("retries", run(lambda tran: deck(segs, tran)))
    t, ref, out = wm.read_wrdata(os.path.join(WORK, "lead.dat"), 3)
    # from the second cycle: B's output needs V1's swing to build up first
    te, phi = wm.edge_phase(t, ref, out, VDD / 2, FREF, 1.5 / FREF)
    # edge n follows the reference's rising zero crossing at n / FREF by A's delay
    n = np.rint(te * FREF).astype(int)
    if np.any(np.abs(te * FREF - n) > 0.2):
        sys.exit("settling_lead: a ref_sq edge far from the reference's zero crossing")
    settled, table = [], []
    for j in range(len(segs)):
        m = n - j * L
        sel = (m >= 1) & (m <= L)
        first = 2 if j == 0 else 1
        if not np.array_equal(m[sel], np.arange(first, L + 1)):
            sys.exit(f"settling_lead: segment {j} does not hold clock edges {first} to {L}")
        p = phi[sel]
        settled.append(float(np.mean(p[-3:-1])))
        # residual at m = 1 .. L (segment 0 has none at m = 1: NaN)
        table.append(np.concatenate(([np.nan] * (first - 1), p - settled[-1])))
    lsb = abs(settled[-1] - settled[-2])
    if not lsb > 0:
        sys.exit("settling_lead: no phase step between the LSB's two codes")
    tol = lsb / 10
    fig("lsb_mrad", lsb * 1e3)
    names = ["b6", "b5", "b4", "b3", "b2", "b1", "b0", "round", "lsb_lo", "lsb_hi"]
    total = 0
    for j, name in enumerate(names):
        ca, cb = segs[j]
        res = table[j][: L - 3]           # m = 1 .. L - 3: edges L - 2, L - 1 set the settled value
        first = 2 if j == 0 else 1
        m = wm.settle_count(res[first - 1:], tol) + first - 1
        fig(f"code_{name}", cb)
        if ca != cb:
            fig(f"code_{name}_a", ca)
        fig(f"phase_{name}_mrad", settled[j] * 1e3)
        fig(f"settle_{name}_cycles", m)
        fig(f"res5_{name}_mrad", float(res[4]) * 1e3)
        if j < 8:
            fig(f"ns_{name}", m + 1)
            total += m + 1
    fig("ns_total", total)
    with open(os.path.join(WORK, "residuals.txt"), "w") as fh:
        fh.write("# settling_lead: residual phase (mrad) at the m-th clock edge after each code change\n")
        fh.write("# segment code_a code_b " + " ".join(f"m{m}" for m in range(1, L + 1)) + "\n")
        for j, (ca, cb) in enumerate(segs):
            fh.write(f"{names[j]} {ca} {cb} " + " ".join(f"{x * 1e3:.3f}" for x in table[j]) + "\n")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    fig("cpu_s", ru.ru_utime + ru.ru_stime)
    fig("wall_s", time.time() - t0)


if __name__ == "__main__":
    try:
        main()
    except wm.MeasureError as e:
        sys.exit(f"settling_lead: measurement failed: {e}")
