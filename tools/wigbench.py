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


def fig(name, value):
    """Print one figure as signoff reads it: `name = value`."""
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
