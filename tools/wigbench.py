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


def fig(name, value):
    """Print one figure as signoff reads it: `name = value`."""
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
