#!/usr/bin/env python3
"""tester: the wigtrim production sequence at one corner, on transistors.

1. trim: supply ramp with RST_N low, release, and the on-chip f0 trim of the
   whole circuit (rail, filter, comparators, buffer, phase flip-flop, code
   drivers) with rtl/trim_sar.sv in ngspice's d_cosim (Icarus), TRIM_EN = 1,
   QCODE = 32, 60 mV differential peak at 500 kHz through 1 kohm a side.
   Gives code, cycles (reference cycles from release to DONE), done, err and
   the supply power after DONE.
2. Q step: with the trimmed code loaded (TRIM_EN = 0 passes CODE_IN through the
   logic with no clock, so the code buses are driven as constants), AC sweeps
   of OUT/IN at QCODE 32 and 48; the two-point step (1/G linear in the Q code)
   gives the Q code for a peak gain of 3.
3. At the trimmed codes: AC sweep for f0 (peak of OUT/IN) and Q (f0 over the
   -3 dB width), .noise of OUTP-OUTN from 1 kHz to 5 MHz (a .noise estimate),
   and a 20 mV transient at f0 for HD3.

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER (models of the corner) and
$SIGNOFF_NETLIST (the leaf blocks and kit cells); includes the upper levels
spice/filter.spice and spice/wigtrim.spice. Prints `name = value` figures and
exits non-zero when any simulation or measurement fails.
"""
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
import numpy as np  # noqa: E402
import wigbench as wb  # noqa: E402
import wigmeas as wm  # noqa: E402

FREF = 500e3          # trim reference, Hz
VREF_PK = 0.060       # trim reference, differential peak, V
VHD3_PK = 0.020       # HD3 input, differential peak, V
RSRC = 1e3            # source resistance a side
T_RAMP = 10e-6        # supply ramp (reference settings only)
QTRIM = 32            # Q code held during the f0 trim
QSTEP = (32, 48)      # the two Q codes of the Q step
LEAD_WINDOW = 5e-9    # the flip-flop's clock-to-Q, with margin
RST_CODE = 64         # the code trim_sar holds in reset (its first trial, rtl/trim_sar.sv)

# Simulation settings. FAST is what the sign-off runs. REF keeps the first
# cut's settings (`make tester-ref`, or --ref): power-up by a supply ramp,
# backward Euler with reltol 1e-4 and ngspice's trtol of 1 for circuits with
# event-driven (XSPICE) parts, 12 + 10 cycles of HD3, and the logic's first
# settling count. doc/tester_speed.md holds both side by side.
REF = dict(
    ramp=True,             # supply and IREF ramp from 0; release 20 us after the ramp
    t_rel=30e-6,
    ns=7,                  # settling cycles a decision in the logic (parameter NS)
    after_done=9,          # cycles simulated after DONE (power window)
    options="method=gear maxord=1 reltol=1e-4 rshunt=1e12",
    tran="10n {t} 0 20n",
    hd3_settle=12,
    hd3_fft=10,
    fallback=None,
)
FAST = dict(
    ramp=False,            # the operating point in reset (power-up is the startup row's job)
    t_rel=2e-6,
    ns=None,               # the logic's own NS (rtl/trim_sar.sv)
    after_done=5,
    # rshunt 1e10 (100 pA a volt from each node; under 0.1% of the smallest
    # bias current of any block): with 1e12 the trim stopped with 'timestep
    # too small, cause unrecorded' at 8.2 us at typ (doc/failures.md, entry 29)
    options="method=gear maxord=1 reltol=1e-3 rshunt=1e10",
    # largest step 5 ns (trtol stays at ngspice's 1, see the trim deck's solver
    # note): in hand runs of the whole trim it ran at four of five corners where
    # 20 ns ran at two, with 7% fewer iterations at slow (doc/tester_speed.md,
    # "Whole trims with a 5 ns largest step")
    tran="10n {t} 0 5n",
    hd3_settle=6,
    hd3_fft=4,
    # The first try can still stop with 'timestep too small': a Newton iterate
    # that starts a step while a comparator's inverter chain is mid-transition
    # is thrown to kilovolts, PSP103 (OSDI, no voltage limiting) returns NaN and
    # ngspice starts every shorter retry from that iterate (doc/failures.md,
    # entries 38, 40, 42 and 43; not removed). The stop moves with any change
    # of the run, so such a run is done again whole, first with the largest
    # step at 20 ns, and if that stops too, with reltol 3e-4 and rshunt 1e12
    # (about twice the iterations; no stop of it has been seen)
    fallback=[dict(tran="10n {t} 0 20n"),
              dict(options="method=gear maxord=1 reltol=3e-4 rshunt=1e12", tran="10n {t} 0 20n")],
)
SET = REF if "--ref" in sys.argv[1:] else FAST


RUN = wb.Run("tester")
WORK, HEADER, NETLIST, VDD = RUN.work, RUN.header, RUN.netlist, RUN.vdd
fig = wb.fig



def logic_counts():
    """NS and NV, the logic's settling and vote cycles a decision, read from
    the parameters of rtl/trim_sar.sv (the reference settings may override NS)."""
    text = open(os.path.join(ROOT, "rtl/trim_sar.sv")).read()
    got = {}
    for name in ("NS", "NV"):
        m = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not m:
            sys.exit(f"tester: parameter {name} not found in rtl/trim_sar.sv")
        got[name] = int(m.group(1))
    if SET["ns"] is not None:
        got["NS"] = SET["ns"]
    return got["NS"], got["NV"]



def run_deck(name, text, may_stall=False):
    """Run one deck. A deck that may stall (the trim) returns False when
    ngspice stopped on 'timestep too small' and nothing else; every other
    failure ends the tester."""
    path = os.path.join(WORK, name + ".sp")
    with open(path, "w") as fh:
        fh.write(text)
    log = os.path.join(WORK, name + ".log")
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", path], cwd=WORK, stdout=fh, stderr=subprocess.STDOUT)
    body = open(log).read()
    bad = [ln for ln in body.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation interrupted" in ln.lower()
           or "timestep too small" in ln.lower()]
    stalled = any("timestep too small" in ln.lower() for ln in bad)
    if may_stall and stalled:
        # kept out of stdout, whose every line must be a figure
        with open(os.path.join(WORK, name + ".stalled"), "w") as fh:
            fh.write("\n".join(bad) + "\n")
        return False
    if r.returncode != 0 or bad:
        sys.exit(f"tester: ngspice failed on {name} (exit {r.returncode}): {bad[:3]}; see {log}")
    return True


def supplies(ramp):
    """VDD and the IREF sink: ramped together at power-up, or steady."""
    if ramp:
        return f"""* supply ramp, reference current ramped with it (sunk from the pin; the
* tester's current source has 1 Gohm and 1 pF at its output)
Vdd vdd 0 PWL(0 0 {T_RAMP} {VDD})
Iref iref 0 PWL(0 0 {T_RAMP} 1u)
Riref iref 0 1g
Ciref iref 0 1p
"""
    return wb.steady_supplies(RUN)


def source(vp, vn):
    """The signal source, RSRC a side (wigbench.source)."""
    return wb.source(vp, vn, RSRC)


def op_code():
    """The code the trim deck's operating point holds: RST_CODE when the run
    starts from the operating point in reset (the logic's outputs whose reset
    value is 1 then cross d_cosim inverted, benches/trim_sar_cosim.sv); 0 with
    the first cut's supply ramp, which kept d_cosim's start at 0."""
    return 0 if SET["ramp"] else RST_CODE


def trim_deck(vvp, n_run):
    t_rel = SET["t_rel"]
    t_end = t_rel + n_run / FREF
    start = ("power-up by a supply ramp" if SET["ramp"]
             else "from the operating point in reset")
    # logic outputs of the bits set in the reset code come inverted (r) and are
    # inverted back here, so that they read 1 in the operating point
    inv = [f"{bus}{k}" for bus in ("a", "b", "o") for k in range(7) if (op_code() >> k) & 1]
    sar_out = " ".join(f"d{bus}{k}" + ("r" if f"{bus}{k}" in inv else "")
                       for bus in ("o", "b", "a") for k in range(6, -1, -1))
    inverters = "" if not inv else f"""* d_cosim posts no output in the operating point (its outputs read 0 there):
* the bits of the reset code ({op_code()}) come from the logic inverted and are
* inverted back here (1 ps), so the operating point holds the code the logic
* holds in reset. With code 0 there (every gm1, gm3 and gm4 unit off, V2's
* differential mode held by nothing but the shunts) the operating point failed
* at slow (doc/failures.md, entry 38).
.model dinv d_inverter rise_delay=1e-12 fall_delay=1e-12
""" + "".join(f"Ainv_{n} d{n}r d{n} dinv\n" for n in inv)
    return f"""tester: f0 trim {start}, whole circuit with trim_sar in d_cosim
{wb.top_head(RUN, ROOT, QTRIM)}
{supplies(SET["ramp"])}
* reference: 500 kHz, 60 mV differential peak
{source(f"SIN(0 {VREF_PK / 2} {FREF})", f"SIN(0 {-VREF_PK / 2} {FREF})")}
* RST_N low until the release, 10 ns edge, 100 ohm
Vrst rsts 0 PWL(0 0 {t_rel} 0 {t_rel + 10e-9} {VDD})
Rrst rsts rst_n 100
* TRIM_EN = 1, CODE_IN = 0 (unused while trimming)
Vten ten 0 {VDD}
Vzero zero 0 0
* trim logic: Icarus through d_cosim; vectors list the top bit first
.model sar d_cosim simulation="ivlng" sim_args=["{vvp}"]
.model a2d adc_bridge in_low={VDD / 2} in_high={VDD / 2}
.model d2a dac_bridge out_low=0 out_high={VDD} t_rise=0.5n t_fall=0.5n
Abr_in [zero zero zero zero zero zero zero lead ten rst_n ref_sq]
+ [dci6 dci5 dci4 dci3 dci2 dci1 dci0 dlead dten drst dref] a2d
Asar [dci6 dci5 dci4 dci3 dci2 dci1 dci0 dlead dten drst dref]
+ [derr ddone {sar_out}] sar
{inverters}Abr_out [da0 da1 da2 da3 da4 da5 da6 db0 db1 db2 db3 db4 db5 db6 do0 do1 do2 do3 do4 do5 do6 ddone derr]
+ [a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 o0 o1 o2 o3 o4 o5 o6 done err] d2a
* Solver: a shunt from every node to ground (rshunt: 10 Gohm with the fast
* settings, 1 Tohm with the first cut's and the last fallback), since the off
* units' stacked NMOS nodes float between two off devices and the run
* stopped with 'timestep too small' without it (doc/failures.md, entries 14
* and 29). Backward Euler (gear, maxord = 1): with
* second-order steps the run stopped with 'timestep too small' at the
* release, or the kit flip-flop raced through in the simulation
* (doc/failures.md, entry 13). reltol 1e-3 (the first cut's 1e-4 did not
* converge from the operating point in reset); trtol stays at 1, the value
* ngspice takes when XSPICE parts (the logic's bridges) are present: with 3
* or 7 the trim stopped with 'timestep too small' within 20 to 46 us, and
* with steps over 5 ns the flip-flop's latch was seen to flip at other
* comparators' edges (doc/failures.md, entry 20; doc/tester_speed.md). The
* tester checks that lead changes only just after rising reference edges
* (lead_glitches). The stops with 'timestep too small ... cause unrecorded'
* traced so far were a Newton iterate that went NaN (the kit's PSP103 runs
* through OSDI with no voltage limiting): ngspice starts every shorter retry
* from that iterate, so no retry converges and the step falls to delmin; the
* message names nothing because the NaN test records no node (doc/failures.md,
* entry 38). The far iterates start in a step that begins while a comparator's
* inverter chain or the flip-flop's latch is mid-transition (entries 40, 43). No
* largest step tried (20, 10 or 5 ns) prevented it at every corner.
.save v(ref_sq) v(rst_n) v(done) v(err) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) i(Vdd) v(lead) v(xtop.vddt) v(xtop.out_sq)
.options {SET["options"]}
.control
tran {SET["tran"].format(t=t_end)}
rusage all
let idd = -1 * i(Vdd)
wrdata trim.dat v(ref_sq) v(rst_n) v(done) v(err) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) idd v(lead) v(xtop.vddt) v(xtop.out_sq)
.endc
.end
"""


def load_sources(code):
    """Code buses driven as the logic drives them with TRIM_EN = 0."""
    out = []
    for bus in ("a", "b"):
        for k in range(7):
            out.append(f"V{bus}{k} {bus}s{k} 0 {VDD if (code >> k) & 1 else 0}\nR{bus}{k} {bus}s{k} {bus}{k} 100")
    return "\n".join(out) + "\nVrst rst_n 0 0\n"


def ac_deck(code, qcodes, extra=""):
    runs = []
    for n, q in enumerate(qcodes):
        alters = "\n".join(f"alter Vq{k} dc = {VDD if (q >> k) & 1 else 0}" for k in range(6))
        runs.append(f"""{alters}
ac dec 400 100k 2.5meg
let g = abs(v(outp,outn)/v(inp,inn))
wrdata ac{n}.dat g""")
    return f"""tester: AC of OUT/IN at the trimmed code
{wb.top_head(RUN, ROOT, qcodes[0])}
{load_sources(code)}
{supplies(False)}
{source("DC 0 AC 0.5", "DC 0 AC 0.5 180")}
.control
{chr(10).join(runs)}
{extra}
.endc
.end
"""


def hd3_deck(code, qcode, f0):
    """20 mV differential peak at f0 from the operating point: hd3_settle
    cycles to settle (tau = Q / (pi f0), about a cycle), hd3_fft for the FFT.
    Backward Euler with reltol 1e-4 (the first cut's settings; with no XSPICE
    part in this deck ngspice keeps trtol 7): with second-order steps this
    deck stopped with 'timestep too small' at slow_cold and fast_hot, and
    with reltol 1e-3 at fast (doc/failures.md, entry 46)."""
    return f"""tester: HD3 at f0, 20 mV differential peak
{wb.top_head(RUN, ROOT, qcode)}
{load_sources(code)}
{supplies(False)}
{source(f"SIN(0 {VHD3_PK / 2} {f0})", f"SIN(0 {-VHD3_PK / 2} {f0})")}
.save v(outp) v(outn)
.options {REF["options"]}
.control
tran 2n {(SET["hd3_settle"] + SET["hd3_fft"]) / f0} 0 5n
rusage all
wrdata hd3.dat v(outp,outn)
.endc
.end
"""


_CPU = [0.0]


def cpu(total=False):
    """CPU seconds of the simulations run so far (total) or since the last call."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    now = ru.ru_utime + ru.ru_stime
    if total:
        return now
    delta, _CPU[0] = now - _CPU[0], now
    return delta


RIPPLE_WINDOW = (20e-9, 80e-9)   # before and after a comparator edge, s


def vddt_ripple(t, vddt, ref_sq, out_sq, vth, t_rel):
    """VDDT's peak-to-peak in a window around each edge (both directions)
    of comparator A (ref_sq) and comparator B (out_sq) from the release to
    the end of the record: the largest over A's and over B's edges, and the
    median over all, in mV. A's rising edges are also the logic's clock,
    where the code (the arrays' load on the rail) changes at decisions."""
    b, a = RIPPLE_WINDOW
    def edges(y):
        e = wm.crossings(t, y, vth)
        return e[(e > t_rel) & (e < t[-1] - a)]
    ra = wm.edge_ripple(t, vddt, edges(ref_sq), b, a) * 1e3
    rb = wm.edge_ripple(t, vddt, edges(out_sq), b, a) * 1e3
    fig("vddt_ripple_a_mv", float(ra.max()))
    fig("vddt_ripple_b_mv", float(rb.max()))
    fig("vddt_ripple_median_mv", float(np.median(np.concatenate((ra, rb)))))


def read_ac(n):
    f, g = wm.read_wrdata(os.path.join(WORK, f"ac{n}.dat"), 2)
    return wm.f0_q_from_ac(f, g)


def main():
    t0 = time.time()
    RUN.spiceinit()
    ns, nv = logic_counts()
    vvp = os.path.join(WORK, "trim_sar.vvp")
    r = subprocess.run(["iverilog", "-g2012", f"-Ptrim_sar_cosim.NS={ns}",
                        f"-Ptrim_sar_cosim.RST_CODE={op_code()}", "-o", vvp,
                        os.path.join(ROOT, "rtl/trim_sar.sv"),
                        os.path.join(ROOT, "benches/trim_sar_cosim.sv")], capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"tester: iverilog failed: {r.stderr.strip()}")
    # DONE is due 2 + 8 (NS + NV) + 1 cycles after the release
    n_run = 2 + 8 * (ns + nv) + 1 + SET["after_done"]

    # 1. trim; with the fast settings a run that stalls ('timestep too small')
    # is run again whole with the next fallback settings; the last try's stall
    # ends the tester
    tries = [None] + list(SET["fallback"] or [])
    retries = 0
    for n, change in enumerate(tries):
        if change:
            SET.update(change)
            retries = n
        if run_deck("trim", trim_deck(vvp, n_run), may_stall=n + 1 < len(tries)):
            break
        os.replace(os.path.join(WORK, "trim.stalled"), os.path.join(WORK, f"trim.stalled{n}"))
    fig("trim_retries", retries)
    fig("cpu_trim_s", cpu())
    cols = wm.read_wrdata(os.path.join(WORK, "trim.dat"), 16)
    t, ref, rst, done_v, err_v = cols[0:5]
    obits, idd = cols[5:12], cols[12]
    vth = VDD / 2
    t_rel = wm.rising_edges(t, rst, vth)
    if t_rel.size != 1:
        sys.exit("tester: RST_N release not found once in the trim record")
    t_rel = float(t_rel[0])
    # the code must hold from the operating point to the release: a change
    # there means the operating point did not hold the logic's reset code
    held = wm.codes_before(t, obits, vth, t_rel)
    if not SET["ramp"] and held != {op_code()}:
        sys.exit(f"tester: the code before the release was not {op_code()} throughout "
                 f"(seen {sorted(held)}); the trim did not start from the reset state")
    t_done = wm.rising_edges(t, done_v, vth)
    done = int(t_done.size > 0 and done_v[-1] > vth)
    code = wm.code_of(obits, -1, vth)
    err = int(err_v[-1] > vth)
    # the phase flip-flop may change only just after a rising reference edge
    glitches = wm.changes_off_edge(t, cols[13], ref, vth, LEAD_WINDOW)
    fig("lead_glitches", glitches)
    if glitches:
        sys.exit(f"tester: the phase flip-flop changed {glitches} times away from a rising reference edge; the trim record is not trusted")
    fig("done", done)
    fig("err", err)
    fig("code", code)
    if not done:
        fig("cycles", n_run)
        sys.exit("tester: DONE did not rise; the later steps need a trimmed code")
    t_done = float(t_done[0])
    fig("cycles", wm.cycles_between(t, ref, vth, t_rel, t_done))
    edges = wm.rising_edges(t, ref, vth)
    after = edges[edges > t_done + 2 / FREF]
    if after.size < 3:
        sys.exit("tester: too few reference cycles after DONE for the power window")
    pw = wm.mean_power(t, idd, VDD, float(after[0]), float(after[-1]))
    fig("power_mw", pw * 1e3)
    vddt_ripple(t, cols[14], ref, cols[15], vth, t_rel)

    # 2. two-point Q step at the trimmed code
    run_deck("qstep", ac_deck(code, QSTEP))
    (_, _, g1), (_, _, g2) = read_ac(0), read_ac(1)
    fig("peak_gain_q32", g1)
    fig("peak_gain_q48", g2)
    qcode = wm.qcode_two_point(QSTEP[0], g1, QSTEP[1], g2)
    fig("qcode", qcode)

    # 3. f0, Q and noise at both trimmed codes
    # bode.dat: OUT/IN in dB and degrees at the trimmed codes, for the
    # datasheet's plots (tools/datasheet_plots.py); no figure is taken from it
    noise = f"""let h = v(outp,outn)/v(inp,inn)
let hdb = db(h)
let hdeg = 180/pi*cph(h)
wrdata bode.dat hdb hdeg
noise v(outp,outn) Vsp dec 50 1k 6meg
setplot noise1
wrdata noise.dat onoise_spectrum"""
    run_deck("final", ac_deck(code, (qcode,), noise))
    f0, q, g = read_ac(0)
    fig("f0_khz", f0 / 1e3)
    fig("f0_err_pct", abs(f0 / FREF - 1) * 100)
    fig("f0_err_signed_pct", (f0 / FREF - 1) * 100)
    fig("q", q)
    fig("peak_gain", g)
    fn, dn = wm.read_wrdata(os.path.join(WORK, "noise.dat"), 2)
    fig("noise_uvrms", wm.integrate_noise(fn, dn, 1e3, 5e6) * 1e6)

    # HD3 at f0 for a 20 mV input
    fig("cpu_ac_s", cpu())
    run_deck("hd3", hd3_deck(code, qcode, f0))
    fig("cpu_hd3_s", cpu())
    th, vh = wm.read_wrdata(os.path.join(WORK, "hd3.dat"), 2)
    fig("hd3_dbc", wm.harmonic_dbc(th, vh, f0, SET["hd3_fft"]))

    fig("cpu_s", cpu(total=True))
    fig("wall_s", time.time() - t0)


if __name__ == "__main__":
    try:
        main()
    except wm.MeasureError as e:
        sys.exit(f"tester: measurement failed: {e}")
