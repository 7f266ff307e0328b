"""wigbench: what the project's command benches (benches/tester.py,
benches/model.py) share: the run's settings from signoff's environment, the
figure printer and the ngspice start-up file of the run folder."""
import os
import sys


class Run:
    """The settings signoff gives a command bench: SIGNOFF_DIR, _HEADER,
    _NETLIST, _VDD and PDK_ROOT. A bench run by hand without them stops."""

    def __init__(self, bench):
        def env(name):
            v = os.environ.get(name)
            if not v:
                sys.exit(f"{bench}: ${name} is not set (run it through signoff)")
            return v
        self.work = env("SIGNOFF_DIR")
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.pdk_root = env("PDK_ROOT")

    def spiceinit(self):
        """.spiceinit in the run folder: one thread, the kit's OSDI models."""
        osdi = os.path.join(self.pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", "set norefvalue"]
        lines += [f"osdi {osdi}/{m}.osdi" for m in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
        with open(os.path.join(self.work, ".spiceinit"), "w") as fh:
            fh.write("\n".join(lines) + "\n")


def top_instance(run, root):
    """The analog top as the whole-circuit benches hold it: the corner's
    models and cells, the upper levels (spice/filter.spice and
    spice/wigtrim.spice) and the instance Xtop on its pins' nets."""
    return f""".include {run.header}
.include {run.netlist}
.include {root}/spice/filter.spice
.include {root}/spice/wigtrim.spice
.param vdd={run.vdd}
Xtop vdd 0 iref inp inn vcm outp outn rst_n ref_sq lead
+ a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 q0 q1 q2 q3 q4 q5 wigtrim
"""


def top_head(run, root, qcode):
    """The whole-circuit decks' common part: the analog top, the
    demodulator's 1 pF a side and the Q code pins at qcode through 100 ohm."""
    qbits = "\n".join(
        f"Vq{k} qs{k} 0 {run.vdd if (qcode >> k) & 1 else 0}\nRq{k} qs{k} q{k} 100" for k in range(6))
    return f"""* models of the corner, the leaf blocks, the upper levels
{top_instance(run, root)}* demodulator load, 1 pF a side
Clp outp 0 1p
Cln outn 0 1p
* Q code pins through 100 ohm
{qbits}
"""


def steady_supplies(run):
    """VDD and the IREF sink, steady: the bench's current source has 1 Gohm
    and 1 pF at its output (without them decks stalled on node iref:
    doc/failures.md, entries 14, 30 and 45)."""
    return f"""Vdd vdd 0 {run.vdd}
Iref iref 0 1u
Riref iref 0 1g
Ciref iref 0 1p
"""


def source(vp, vn, rsrc=1e3):
    """The signal source: two halves about the input common mode, which a
    bench buffer copies from the high-impedance VCM pin, rsrc a side."""
    return f"""Ecm cm 0 vcm 0 1
Vsp sp cm {vp}
Vsn sn cm {vn}
Rsp sp inp {rsrc}
Rsn sn inn {rsrc}
"""


def fig(name, value):
    """Print one figure as signoff reads it: `name = value`."""
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
