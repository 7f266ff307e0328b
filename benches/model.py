#!/usr/bin/env python3
"""model: the real-number model of wigtrim against transistor f0, one corner.

1. Block runs -> the model's parameters (schematic, the corner's models):
   a. blocks: gm_array7 and gm_array6 on the tuned rail (loaded as in the IP
      at code 72), ports held at VCM, small-signal two-port admittances at
      500 kHz with every bit off and with each bit on alone: per-bit gm,
      input and output capacitance and conductance (on less off), the
      excess phase of gm_array7 as a pole.
   b. top at code 127 and QCODE 63: the admittance of each node (pins, V1,
      V2) with the other two held, from 150 kHz to 2 MHz, fitted as
      G + s Cd + s Cm / (1 + s R Cm), less every bit's extra from (a): what
      the nodes carry with every bit off (MIM banks and their rppd,
      common-mode networks, comparator and buffer inputs and their V2
      dummies, off units).
   c. comparator (on the tuned rail, loaded as in the IP): rising and falling
      delay of A (60 mV at VCM) and of B (V1's trim amplitude at V1's common
      mode), from the zero crossing at its pins to its output at VDD/2.
   d. one unit (gm_bit) at V1's trim swing against 5 mV: the large-signal
      gm and gate charge, as the f0 change they give.
2. The parameters go to model_params.txt in $SIGNOFF_DIR; Icarus runs the
   model (model/wigtrim_model.sv with rtl/trim_sar.sv, TRIM_EN = 0) at codes
   48, 72, 112, QCODE 32, each from a 1 mV raised-cosine pulse; V1 / Vpins
   from the pulse response (DFT) on the transistor run's frequency grid.
3. Transistor AC of the whole analog top (spice/wigtrim.spice: rail, filter,
   comparators, buffer and V2's dummies, code drivers) at the same codes,
   QCODE 32, the input through 1 kohm a side.
f0, both views: the peak of |V1 / V(INP, INN)| (V1 against the pin
voltage), refined by a parabola in log f (tools/wigmeas.f0_q_from_ac).
Prints name = value; exits non-zero when a simulation or a measurement fails.
"""
import os
import resource
import subprocess
import sys
import time

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))
import wigbench as wb  # noqa: E402
import wigmeas as wm  # noqa: E402
import wigmodel as wmo  # noqa: E402

CODES = (48, 72, 112)   # the codes of the row
QCODE = 32              # Q code held during the f0 trim
FREF = 500e3            # trim reference (Hz)
VREF_PK = 0.060         # trim reference, differential peak (V)
F_BLOCK = 500e3         # frequency of the block admittances
# AC grid of both views: 200 points a decade
AC_DEC, AC_F1, AC_F2 = 200, 150e3, 2e6


RUN = wb.Run("model")
WORK, HEADER, NETLIST, VDD = RUN.work, RUN.header, RUN.netlist, RUN.vdd
fig = wb.fig




def start_deck(name, text):
    """Write a deck and start ngspice on it; stdout (the figures) and stderr
    (notes, which would split echoed lines) go to two files."""
    path = os.path.join(WORK, name + ".sp")
    with open(path, "w") as fh:
        fh.write(text)
    log, err = os.path.join(WORK, name + ".log"), os.path.join(WORK, name + ".err")
    fo, fe = open(log, "w"), open(err, "w")
    p = subprocess.Popen(["ngspice", "-b", path], cwd=WORK, stdout=fo, stderr=fe)
    return name, p, log, err, fo, fe


def finish_deck(job):
    """Wait for a deck; any error line or a non-zero exit ends the bench.
    Returns the figures it echoed (fig name = value)."""
    name, p, log, err, fo, fe = job
    rc = p.wait()
    fo.close()
    fe.close()
    body = open(log).read() + open(err).read()
    bad = [ln for ln in body.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation interrupted" in ln.lower()
           or "timestep too small" in ln.lower() or "no such vector" in ln.lower()]
    if rc != 0 or bad:
        sys.exit(f"model: ngspice failed on {name} (exit {rc}): {bad[:3]}; see {log}")
    return wmo.read_echo(log)


def run_decks(*named):
    """Run decks two at a time at most (one thread each); returns their figures."""
    out = {}
    jobs = []
    for name, text in named:
        jobs.append(start_deck(name, text))
        if len(jobs) == 2:
            for j in jobs:
                out[j[0]] = finish_deck(j)
            jobs = []
    for j in jobs:
        out[j[0]] = finish_deck(j)
    return out


def lv(bit):
    return VDD if bit else 0.0


def rail_deck(title, body, runs, options=""):
    """A deck of blocks on the tuned rail (IREF 1 uA sunk from its pin, with
    the tester's 1 Gohm and 1 pF of the source at the pin: without them the
    comparator deck stopped at 2.03 us with 'trouble with node iref' on the
    planted filter fault's copy, doc/failures.md entry 45): the corner's
    models and cells, the rail, the body, and the control runs."""
    return f"""{title}
.include {HEADER}
.include {NETLIST}
.param vdd={VDD}
{options}
{wb.steady_supplies(RUN)}Xrail vdd 0 iref vddt vcm tuned_rail
{body}
.control
{chr(10).join(runs)}
.endc
.end
"""


def rail_loads(full=True, arrays=True):
    """The tuned rail's other loads in the IP at code 72 and QCODE 32, so that
    VDDT, which falls with the rail's load (about 0.7 mV between the blocks
    on a lightly loaded rail and the top at fast_hot), is the IP's: both
    common-mode networks, comparators A, B and V2's dummy (inputs at VCM),
    the output buffer and its V2 dummy (1 pF a side on the buffer), and the
    arrays' on units as self-loaded inverters (three gm_array7 at code 72,
    two gm_array6 at QCODE 32, and the 16-unit bit that holds the gm2
    dummy's drains; arrays=False leaves the arrays to the block deck's own
    instances). The transient decks take the light set (both
    common-mode networks and the output buffer, about 45 uA): the arrays
    and comparators there cost about 100 CPU-s a corner."""
    light = """XL1 l1p l1n vddt 0 cm_ctrl
XL2 l2p l2n vddt 0 cm_ctrl
XLB cm cm lbp lbn vddt 0 out_buffer
CLBP lbp 0 1p
CLBN lbn 0 1p"""
    if not full:
        return "* the rail's other loads (light set)\n" + light
    c72 = " ".join("vdd" if (72 >> k) & 1 else "0" for k in range(7))
    c72b = " ".join("0" if (72 >> k) & 1 else "vdd" for k in range(7))
    q32 = " ".join("vdd" if (32 >> k) & 1 else "0" for k in range(6))
    q32b = " ".join("0" if (32 >> k) & 1 else "vdd" for k in range(6))
    loads = "\n".join(f"XLA{j} la{j}p la{j}n la{j}p la{j}n {c72} {c72b} vddt 0 gm_array7" for j in range(3))
    loads += "\n" + "\n".join(f"XLQ{j} lq{j}p lq{j}n lq{j}p lq{j}n {q32} {q32b} vddt 0 gm_array6" for j in range(2))
    return f"""* the rail's other loads, as in the IP at code 72 and QCODE 32
{light}
XLCA cm cm lca vddt vdd 0 comparator
XLCB cm cm lcb vddt vdd 0 comparator
XLCD cm cm lcd vddt vdd 0 comparator
XLBD cm cm lbdp lbdn vddt 0 out_buffer
{loads if arrays else ""}
XLH lh lh lh lh vddt 0 vddt 0 gm_bit units=16"""


# ---------------------------------------------------------------- 1a: blocks
def blocks_deck():
    """gm_array7 and gm_array6 on one tuned rail, one operating point and one
    AC run: for each state, two instances of each array with the state's
    enables, `i` driven at its inputs (outputs held), `o` at its outputs
    (inputs held); the ports sit at VCM. State 0 has every bit off, state k
    (1..7) bit k - 1 on alone (gm_array6 has six bits). The instances' on
    units load the rail about as the IP's arrays do at code 72."""
    inst, ports, lets = [], [], []
    for arr, nb, cell in (("a7", 7, "gm_array7"), ("a6", 6, "gm_array6")):
        for st in range(nb + 1):
            en = " ".join("vdd" if st == k + 1 else "0" for k in range(nb))
            enb = " ".join("0" if st == k + 1 else "vdd" for k in range(nb))
            for i, drive in (("i", "in"), ("o", "out")):
                nm = f"{arr}{i}{st}"
                for port in ("in", "out"):
                    ac = "ac 0.5" if port == drive else "ac 0"
                    ports.append(f"V{nm}{port}p {nm}{port}p cm dc 0 {ac}")
                    ports.append(f"V{nm}{port}n {nm}{port}n cm dc 0 {ac} 180")
                inst.append(f"X{nm} {nm}inp {nm}inn {nm}outp {nm}outn {en} {enb} vddt 0 {cell}")
            # current into the block at a port per differential volt: -i(V)
            for y, i, port in (("y11", "i", "in"), ("y21", "i", "out"), ("y12", "o", "in"), ("y22", "o", "out")):
                nm = f"{arr}{i}{st}"
                lets.append(f"let yy = -(i(V{nm}{port}p) - i(V{nm}{port}n))\n"
                            f"let yr = real(yy)\nlet yi = imag(yy)\n"
                            f"echo \"fig s{st}_{arr}_{y}_re = $&yr\"\necho \"fig s{st}_{arr}_{y}_im = $&yi\"")
    runs = [f"ac lin 1 {F_BLOCK} {F_BLOCK}"] + lets
    return rail_deck(f"model: gm_array7 and gm_array6 two-port admittances at {F_BLOCK:g} Hz, per bit", f"""
* ports at VCM through AC sources (a bench buffer of the VCM pin)
Ecm cm 0 vcm 0 1
{rail_loads(arrays=False)}
{chr(10).join(ports)}
{chr(10).join(inst)}""", runs)


# ------------------------------------------------------ 1b and 3: the top
def top_common():
    codes = []
    for bus in ("a", "b"):
        for k in range(7):
            codes.append(f"V{bus}{k} {bus}s{k} 0 0\nR{bus}{k} {bus}s{k} {bus}{k} 100")
    for k in range(6):
        codes.append(f"Vq{k} qs{k} 0 0\nRq{k} qs{k} q{k} 100")
    return f"""{wb.top_instance(RUN, ROOT)}* demodulator load, 1 pF a side
Clp outp 0 1p
Cln outn 0 1p
{wb.steady_supplies(RUN)}* a shunt of 10 Gohm from every node (1e-10 S against the nodes' microsiemens):
* with the sign-off's 1 Tohm the top's operating point at code 72 failed at
* slow_cold with gm4's bits 3 and 4 swapped (planted fault), 'trouble with
* node iref' (doc/failures.md, entry 33)
.options rshunt=1e10
* Starting guesses for each operating point (typ values of IREF and the
* rail's inner nodes, as in benches/f0_step.sp); they do not move the
* solution. Without them the operating point at code 72 failed at slow_cold
* on the drawn core's view with the planted filter fault ('trouble with node
* iref' after gmin and source stepping; doc/failures.md, entry 45).
.nodeset v(iref)=0.841 v(vcm)=0.364 v(xtop.vddt)=0.81 v(xtop.xrail.pg)=0.810
+ v(xtop.xrail.x0.vref)=0.813 v(xtop.xrail.x0.x)=0.807 v(xtop.xrail.x0.a)=0.569
+ v(xtop.xrail.x0.b)=0.570 v(xtop.xrail.x0.n1)=0.275 v(xtop.xrail.x0.n2)=0.276
+ v(xtop.xrail.x0.t)=0.232 v(xtop.xrail.x0.nb)=0.183
Vrst rst_n 0 0
* input: two halves about VCM (a bench buffer of the VCM pin), 1 kohm a side
Ecm cm 0 vcm 0 1
Vsp sp cm dc 0 ac 0
Vsn sn cm dc 0 ac 0 180
Rsp sp inp 1k
Rsn sn inn 1k
* code buses as the logic drives them with TRIM_EN = 0, through 100 ohm
{chr(10).join(codes)}
"""


def set_codes(ca, cb, q):
    out = []
    for k in range(7):
        out.append(f"alter Va{k} dc = {lv((ca >> k) & 1)}")
        out.append(f"alter Vb{k} dc = {lv((cb >> k) & 1)}")
    for k in range(6):
        out.append(f"alter Vq{k} dc = {lv((q >> k) & 1)}")
    return "\n".join(out)


def top_deck():
    """The top with every bit on (code 127 on both buses, QCODE 63): node
    admittances with the other nodes held (1 F to ground through a 0 V meter;
    an unused hold is 1e-21 F), from an AC current of +-0.5 A into the node's
    two sides; the bench takes the blocks' on bits out of them (with every
    bit off the operating point took 5,000 iterations, 15 s a run, against
    about 450). Then the holds are removed and the AC of V1 / V(INP, INN) is
    run at each code."""
    node = {"v1": ("xtop.v1p", "xtop.v1n"), "v2": ("xtop.v2p", "xtop.v2n"), "in": ("inp", "inn")}
    holds, drives = [], []
    for n, (p, m) in node.items():
        holds.append(f"Ch{n}p {p} h{n}p 1\nVm{n}p h{n}p 0 0\nCh{n}n {m} h{n}n 1\nVm{n}n h{n}n 0 0")
        drives.append(f"Id{n}p 0 {p} dc 0 ac 0\nId{n}n 0 {m} dc 0 ac 0 180")
    runs = [set_codes(127, 127, 63)]
    for n, (p, m) in node.items():
        runs.append(f"alter Ch{n}p = 1e-21\nalter Ch{n}n = 1e-21\n"
                    f"alter @Id{n}p[acmag] = 0.5\nalter @Id{n}n[acmag] = 0.5\n"
                    f"ac dec 10 150k 2meg\n"
                    f"let y = 1/(v({p}) - v({m}))\nlet yr = real(y)\nlet yi = imag(y)\n"
                    f"wrdata node_{n}.dat yr yi\n"
                    f"alter Ch{n}p = 1\nalter Ch{n}n = 1\n"
                    f"alter @Id{n}p[acmag] = 0\nalter @Id{n}n[acmag] = 0\ndestroy all")
    # the transfer runs: holds off, the source drives
    runs.append("\n".join(f"alter Ch{n}p = 1e-21\nalter Ch{n}n = 1e-21" for n in node))
    runs.append("alter @Vsp[acmag] = 0.5\nalter @Vsn[acmag] = 0.5")
    for c in CODES:
        runs.append(set_codes(c, c, QCODE))
        if c == 72:
            # V1's common mode at code 72, QCODE 32: comparator B's input
            runs.append("op\nlet v1cm = (v(xtop.v1p) + v(xtop.v1n))/2 - v(vcm)\n"
                        "echo \"fig v1_cm_off_v = $&v1cm\"\ndestroy all")
        runs.append(f"ac dec {AC_DEC} {AC_F1:g} {AC_F2:g}\n"
                    f"let h = v(xtop.v1p, xtop.v1n)/v(inp, inn)\nlet hr = real(h)\nlet hi = imag(h)\n"
                    f"wrdata tr_{c}.dat hr hi\ndestroy all")
    return f"""model: the analog top, node admittances at code 127 and QCODE 63, then V1 / Vpins at codes {CODES}
{top_common()}
* node holds and drives
{chr(10).join(holds)}
{chr(10).join(drives)}
.control
{chr(10).join(runs)}
.endc
.end
"""


# ------------------------------------------------------------ 1c: comparator
def comp_deck(b_amp, b_cm):
    """Comparator alone on the tuned rail, the rail loaded by the light set
    of rail_loads (with the comparator alone the rail oscillated:
    doc/trim_budget.md), input through 1 kohm a side,
    output into a kit flip-flop's clock. A: 60 mV at VCM; B: b_amp at VCM +
    b_cm. Delays on the third cycle (2 ns steps), from the zero crossing of
    the differential pin voltage to the output at VDD/2."""
    runs = []
    for name, amp, cm in (("a", VREF_PK, 0.0), ("b", b_amp, b_cm)):
        runs.append(f"""alter Vcmo dc = {cm}
alter @Vsp[sin] = [ 0 {amp / 2} {FREF} ]
alter @Vsn[sin] = [ 0 {-amp / 2} {FREF} ]
tran 2n 7u 0 2n
let vd = v(inp) - v(inn)
let vh = {VDD / 2}
meas tran tir when vd=0 rise=1 td=4u
meas tran tor when v(out)=vh rise=1 td=4u
meas tran tif when vd=0 fall=1 td=4u
meas tran tof when v(out)=vh fall=1 td=4u
meas tran tor2 when v(out)=vh rise=2 td=4u
* each edge's delay from its own input crossing: modulo the period
let tp = {1e9 / FREF}
let dr = (tor - tir)*1e9
let dr = dr - tp*floor(dr/tp)
let df = (tof - tif)*1e9
let df = df - tp*floor(df/tp)
let per = (tor2 - tor)*1e9
echo "fig comp_{name}_td_rise_ns = $&dr"
echo "fig comp_{name}_td_fall_ns = $&df"
echo "fig comp_{name}_period_ns = $&per"
destroy all""")
    return rail_deck(f"model: comparator delays, A at 60 mV and B at {b_amp * 1e3:.1f} mV, {FREF:g} Hz", f"""
Ecm cm 0 vcm 0 1
Vcmo vcmo cm dc 0
Vsp sp vcmo SIN(0 0.03 {FREF})
Vsn sn vcmo SIN(0 -0.03 {FREF})
Rsp sp inp 1k
Rsn sn inn 1k
Xc inp inn out vddt vdd 0 comparator
{rail_loads(full=False)}
Xw out 0 cparasitic c=5f
Xff q out d rb vdd 0 sg13g2_dfrbpq_1
Vd d 0 0
Vrb rb 0 {VDD}
.save v(inp) v(inn) v(out)""", runs, ".options method=gear reltol=1e-4 abstol=1e-13 rshunt=1e12")


# --------------------------------------------------- 1d: large-signal unit
def swing_deck(amp_side):
    """One unit (gm_bit, switches on) on the tuned rail, inputs at VCM +- a
    500 kHz sine of A a side, outputs held at VCM through ammeters; over the
    last two of four cycles (2 ns steps): gm = in-phase fundamental of the differential
    output current / (2 A), cg = quadrature fundamental of one gate's current
    / (w A), at A = 5 mV and at the trim swing."""
    runs = []
    for tag, a in (("ss", 0.005), ("ls", amp_side)):
        runs.append(f"""alter @Vip[sin] = [ 0 {a} {FREF} ]
alter @Vin[sin] = [ 0 {-a} {FREF} ]
tran 2n 8u 4u 2n
let id = i(Vop) - i(Von)
let ig = i(Vip)
linearize id ig
let w = 2*pi*{FREF}
let is = 2*mean(id*sin(w*time))
let gc = 2*mean(ig*cos(w*time))
let gm = abs(is)/(2*{a})
let cg = abs(gc)/(w*{a})
echo "fig unit_gm_{tag}_s = $&gm"
echo "fig unit_cg_{tag}_f = $&cg"
destroy all""")
    return rail_deck(f"model: unit gm and gate charge at 5 mV and at {amp_side * 1e3:.1f} mV a side", f"""
Ecm cm 0 vcm 0 1
{rail_loads(full=False)}
Ven en 0 {VDD}
Venb enb 0 0
Vip ip cm SIN(0 5m {FREF})
Vin in cm SIN(0 -5m {FREF})
Vop op cm 0
Von on cm 0
XU ip in op on en enb vddt 0 gm_bit units=1
.save i(Vop) i(Von) i(Vip)""", runs, ".options method=gear reltol=1e-4 rshunt=1e12")


# ----------------------------------------------------------- 2: the model
def run_model(params_path):
    """Compile the model with rtl/trim_sar.sv and its pulse bench; run it.
    Returns {code: (t, vp, v1)}."""
    vvp = os.path.join(WORK, "model_pulse.vvp")
    src = [os.path.join(ROOT, "model/wigtrim_model.sv"), os.path.join(ROOT, "rtl/trim_sar.sv"),
           os.path.join(ROOT, "model/wigtrim_model_pulse.sv")]
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + src, capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"model: iverilog failed: {r.stderr.strip()}")
    out = os.path.join(WORK, "model_pulse.dat")
    codes = ",".join(str(c) for c in CODES)
    r = subprocess.run(["vvp", "-n", vvp, f"+model_params={params_path}", f"+codes={codes}",
                        f"+qcode={QCODE}", f"+out={out}"], cwd=WORK, capture_output=True, text=True)
    with open(os.path.join(WORK, "model_pulse.log"), "w") as fh:
        fh.write(r.stdout + r.stderr)
    if r.returncode != 0 or "FATAL" in r.stdout.upper() or "ERROR" in r.stdout.upper():
        sys.exit(f"model: the model's run failed (exit {r.returncode}); see model_pulse.log")
    return wmo.read_pulse(out, CODES), wmo.read_echo(os.path.join(WORK, "model_pulse.log"))


_CPU = [0.0]


def cpu_total():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    me = resource.getrusage(resource.RUSAGE_SELF)
    return ru.ru_utime + ru.ru_stime + me.ru_utime + me.ru_stime


def main():
    t0 = time.time()
    RUN.spiceinit()
    got = run_decks(("model_blocks", blocks_deck()), ("model_top", top_deck()))
    blk, top = got["model_blocks"], got["model_top"]
    params = {}
    # 1a: per-bit values
    params.update(wmo.bits_from_yparams(blk, F_BLOCK))
    # 1b: node admittances at code 127 / QCODE 63, less every bit's extra
    # (blocks, 500 kHz): what the nodes hold with every bit off
    on7 = {nm: sum(params[f"{nm}_b{k}_f" if nm[0] == "c" else f"{nm}_b{k}_s"] for k in range(7))
           for nm in ("ci7", "co7", "go7")}
    on6 = {nm: sum(params[f"{nm}_b{k}_f" if nm[0] == "c" else f"{nm}_b{k}_s"] for k in range(6))
           for nm in ("g6", "c6", "ci6")}
    for n in ("v1", "v2", "in"):
        f, yr, yi = wm.read_wrdata(os.path.join(WORK, f"node_{n}.dat"), 3)
        if n == "in":
            # the pins carry no bank; the source's 1 kohm a side is part of
            # the measured conductance
            g, cd, _, _ = wmo.fit_node(f, yr + 1j * yi, branch=False)
            params["cin_base_f"] = cd - on7["ci7"]
            fig("pin_g_us", (g - 1e-3) * 1e6)
            continue
        g, cd, cm, r = wmo.fit_node(f, yr + 1j * yi)
        if n == "v1":   # gm1 and gm4 drains, gm3 gates, gm2
            cd -= 2 * on7["co7"] + on7["ci7"] + on6["c6"]
            g -= 2 * on7["go7"] + on6["g6"]
        else:           # gm3 drains, gm4 gates, gm2's dummy gates
            cd -= on7["co7"] + on7["ci7"] + on6["ci6"]
            g -= on7["go7"]
        k = n[1]
        params[f"c{k}_base_f"] = cd
        params[f"g{k}_base_s"] = g
        params[f"c{k}_mim_f"] = cm
        params[f"r{k}_mim_ohm"] = r
        fig(f"c{k}_base_pf", cd * 1e12)
        fig(f"c{k}_mim_pf", cm * 1e12)
        fig(f"r{k}_mim_kohm", r * 1e-3)
    # transistor f0 (3) and V1's trim amplitude
    tr = {}
    for c in CODES:
        f, hr, hi = wm.read_wrdata(os.path.join(WORK, f"tr_{c}.dat"), 3)
        tr[c] = (f, hr + 1j * hi)
    _, _, gpk72 = wm.f0_q_from_ac(tr[72][0], abs(tr[72][1]))
    b_amp = VREF_PK * gpk72
    b_cm = top["v1_cm_off_v"]
    # 1c, 1d
    got = run_decks(("model_comp", comp_deck(b_amp, b_cm)), ("model_swing", swing_deck(b_amp / 2)))
    comp, sw = got["model_comp"], got["model_swing"]
    for k in ("a", "b"):
        if abs(comp[f"comp_{k}_period_ns"] - 1e9 / FREF) > 20:
            sys.exit(f"model: comparator {k} does not give one edge a cycle ({comp[f'comp_{k}_period_ns']:.1f} ns)")
        params[f"comp_{k}_td_rise_ns"] = comp[f"comp_{k}_td_rise_ns"]
        params[f"comp_{k}_td_fall_ns"] = comp[f"comp_{k}_td_fall_ns"]
        params[f"comp_{k}_off_v"] = 0.0
    params["ls3_per_v2"] = wmo.ls3_from_swing(sw, b_amp, params)
    params["rs_ohm"] = 1000.0
    params["buf_gain"] = -1.0
    params["ff_tcq_ns"] = 0.2
    params["dt_ns"] = 8.0
    for a in (1, 3, 4):   # no mismatch: the block's per-bit gm in every array
        for k in range(7):
            params[f"mm{a}_b{k}"] = 1.0
    ppath = os.path.join(WORK, "model_params.txt")
    wmo.write_params(ppath, params, f"benches/model.py at corner {os.environ.get('SIGNOFF_CORNER', '?')}")
    # 2: the model
    pulses, mfig = run_model(ppath)
    errs = []
    for c in CODES:
        f, h_tr = tr[c]
        f0t, qt, gt = wm.f0_q_from_ac(f, abs(h_tr))
        t, vp, v1 = pulses[c]
        h_m = wmo.transfer_from_pulse(t, vp, v1, f)
        f0m, qm, gmk = wm.f0_q_from_ac(f, abs(h_m))
        fig(f"f0_tr_khz_{c}", f0t / 1e3)
        fig(f"f0_model_khz_{c}", f0m / 1e3)
        fig(f"q_tr_{c}", qt)
        fig(f"q_model_{c}", qm)
        fig(f"f0_eq_khz_{c}", mfig[f"f0_peak_eq_hz_{c}"] / 1e3)
        errs.append((c, f0m, f0t))
    fig("f0_err_pct", wmo.worst_err_pct([(m, t) for _, m, t in errs]))
    fig("v1_trim_mv", b_amp * 1e3)
    fig("cpu_s", cpu_total())
    fig("wall_s", time.time() - t0)


if __name__ == "__main__":
    try:
        main()
    except (wm.MeasureError, wmo.ModelError) as e:
        sys.exit(f"model: measurement failed: {e}")
