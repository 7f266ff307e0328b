"""Short tests of the real-number model (model/wigtrim_model.sv) in Icarus:
its small-signal f0 against the equations written out here independently,
its time-domain response against its own f0, a trim from reset, and the
parameter file's checks (missing, unknown or garbled lines must stop it)."""
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import wigmeas as wm  # noqa: E402
import wigmodel as wmo  # noqa: E402

NOMINAL = os.path.join(ROOT, "model", "params_nominal.txt")

TRIM_TB = r"""
`timescale 1ns / 1ps
module tb;
  real vin = 0.0, fref;
  logic rst_n = 1'b0, trim_en = 1'b1;
  logic [6:0] code_in = 7'd0;
  logic [5:0] qcode = 6'd32;
  real v1, vout;
  logic ref_sq, lead, done, err;
  logic [6:0] code_out;
  wigtrim_model dut (.*);
  initial begin
    wait (dut.ready);
    // a reference where the equations put code 70.3 (geometric interpolation)
    fref = dut.f0_small_signal(70, 70, 32) ** 0.7 * dut.f0_small_signal(71, 71, 32) ** 0.3;
    #2000 rst_n = 1'b1;
    #140000;
    $display("fig done = %0d", done);
    $display("fig err = %0d", err);
    $display("fig code = %0d", code_out);
    $finish;
  end
  always #4 vin = 0.06 * $sin(2.0 * 3.14159265358979 * fref * $realtime * 1e-9);
endmodule
"""


def read_params(path):
    p = {}
    with open(path) as fh:
        for line in fh:
            w = line.split("#")[0].split()
            if w:
                p[w[0]] = float(w[1])
    return p


def h_eq(p, ca, cb, q, f):
    """V1 / Vp of the model's equations (module header), written out here."""
    w = 2 * np.pi * np.asarray(f)
    s = 1j * w

    def bits(code, name, n):
        return sum(p[f"{name}_b{k}_{'s' if name[0] in 'g' else 'f'}"] for k in range(n) if (code >> k) & 1)
    pole = 1 / (1 + s * p["tau_ns"] * 1e-9)

    def gm(code, a):
        return sum(p[f"gm7_b{k}_s"] * p[f"mm{a}_b{k}"] for k in range(7) if (code >> k) & 1)
    g1 = gm(ca, 1) * pole
    g3 = gm(ca, 3) * pole
    g4 = gm(cb, 4) * pole
    c1 = p["c1_base_f"] + bits(ca, "co7", 7) + bits(ca, "ci7", 7) + bits(cb, "co7", 7) + bits(q, "c6", 6)
    c2 = p["c2_base_f"] + bits(ca, "co7", 7) + bits(cb, "ci7", 7) + bits(q, "ci6", 6)
    gg1 = p["g1_base_s"] + bits(ca, "go7", 7) + bits(cb, "go7", 7) + bits(q, "g6", 6)
    gg2 = p["g2_base_s"] + bits(ca, "go7", 7)
    y1 = gg1 + s * c1 + s * p["c1_mim_f"] / (1 + s * p["r1_mim_ohm"] * p["c1_mim_f"])
    y2 = gg2 + s * c2 + s * p["c2_mim_f"] / (1 + s * p["r2_mim_ohm"] * p["c2_mim_f"])
    return g1 / (y1 + g3 * g4 / y2)


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.mkdtemp()
        cls.vvp = os.path.join(cls.tmp, "pulse.vvp")
        r = subprocess.run(["iverilog", "-g2012", "-o", cls.vvp,
                            os.path.join(ROOT, "model/wigtrim_model.sv"),
                            os.path.join(ROOT, "rtl/trim_sar.sv"),
                            os.path.join(ROOT, "model/wigtrim_model_pulse.sv")],
                           capture_output=True, text=True)
        if r.returncode:
            raise RuntimeError(r.stderr)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp)

    def run_pulse(self, params, codes="72"):
        out = os.path.join(self.tmp, "p.dat")
        r = subprocess.run(["vvp", "-n", self.vvp, f"+model_params={params}", f"+codes={codes}",
                            "+qcode=32", f"+out={out}"], capture_output=True, text=True)
        return r, out

    def test_equations_and_time_domain(self):
        r, out = self.run_pulse(NOMINAL, "48,112")
        self.assertEqual(r.returncode, 0, r.stdout + r.stderr)
        log = os.path.join(self.tmp, "p.log")
        with open(log, "w") as fh:
            fh.write(r.stdout)
        fig = wmo.read_echo(log)
        p = read_params(NOMINAL)
        f = np.logspace(np.log10(150e3), np.log10(2e6), 2000)
        rec = wmo.read_pulse(out, (48, 112))
        for c in (48, 112):
            f0, _, _ = wm.f0_q_from_ac(f, np.abs(h_eq(p, c, c, 32, f)))
            # the model's own small-signal f0 against the equations here
            self.assertAlmostEqual(fig[f"f0_peak_eq_hz_{c}"] / f0, 1, delta=1e-3)
            # in phase at its zero-phase f0
            fz = fig[f"f0_zero_eq_hz_{c}"]
            self.assertLess(abs(np.angle(h_eq(p, c, c, 32, [fz])[0])), 1e-4)
            # its time-domain run against it
            t, vp, v1 = rec[c]
            h = wmo.transfer_from_pulse(t, vp, v1, f)
            fm, _, _ = wm.f0_q_from_ac(f, np.abs(h))
            self.assertAlmostEqual(fm / f0, 1, delta=1e-3)
        # f0 is not proportional to the code (gate state), but rises with it
        ratio = fig["f0_peak_eq_hz_112"] / fig["f0_peak_eq_hz_48"]
        self.assertTrue(1.5 < ratio < 112 / 48 - 0.05, ratio)

    def test_trim_lands_on_the_code(self):
        src = os.path.join(self.tmp, "trim_tb.sv")
        with open(src, "w") as fh:
            fh.write(TRIM_TB)
        vvp = os.path.join(self.tmp, "trim.vvp")
        r = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model/wigtrim_model.sv"),
                            os.path.join(ROOT, "rtl/trim_sar.sv"), src], capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        # without the large-signal term (at the trim's swing it moves f0 by
        # about a code) the trim must land where the small-signal f0 puts it
        with open(NOMINAL) as fh:
            lines = [("ls3_per_v2 0.0" if ln.startswith("ls3_per_v2") else ln) for ln in fh.read().splitlines()]
        params = os.path.join(self.tmp, "no_ls.txt")
        with open(params, "w") as fh:
            fh.write("\n".join(lines) + "\n")
        r = subprocess.run(["vvp", "-n", vvp, f"+model_params={params}"], capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stdout)
        log = os.path.join(self.tmp, "t.log")
        with open(log, "w") as fh:
            fh.write(r.stdout)
        fig = wmo.read_echo(log)
        self.assertEqual((fig["done"], fig["err"]), (1, 0))
        # equal comparator delays, no offsets: the search lands on 70
        self.assertEqual(fig["code"], 70)

    def test_mismatch_factors(self):
        # each array's own factors: gm3 and gm4 set f0, gm1 only the gain
        edits = {"mm3_b6": "1.10", "mm4_b3": "0.80", "mm1_b6": "1.50"}
        with open(NOMINAL) as fh:
            lines = [(f"{ln.split()[0]} {edits[ln.split()[0]]}" if ln.split() and ln.split()[0] in edits else ln)
                     for ln in fh.read().splitlines()]
        path = os.path.join(self.tmp, "mm.txt")
        with open(path, "w") as fh:
            fh.write("\n".join(lines) + "\n")
        r, _ = self.run_pulse(path, "72")
        self.assertEqual(r.returncode, 0, r.stdout)
        log = os.path.join(self.tmp, "mm.log")
        with open(log, "w") as fh:
            fh.write(r.stdout)
        fig = wmo.read_echo(log)
        p = read_params(path)
        f = np.logspace(np.log10(150e3), np.log10(2e6), 2000)
        f0, _, _ = wm.f0_q_from_ac(f, np.abs(h_eq(p, 72, 72, 32, f)))
        self.assertAlmostEqual(fig["f0_peak_eq_hz_72"] / f0, 1, delta=1e-3)
        # gm3 (64 of 72 units) up 10%, gm4 (8 of 72) down 20%: f0 up about 3.5%
        f0n, _, _ = wm.f0_q_from_ac(f, np.abs(h_eq(read_params(NOMINAL), 72, 72, 32, f)))
        self.assertAlmostEqual(fig["f0_peak_eq_hz_72"] / f0n - 1, 0.035, delta=0.01)

    def broken(self, edit):
        with open(NOMINAL) as fh:
            lines = fh.read().splitlines()
        path = os.path.join(self.tmp, "bad.txt")
        with open(path, "w") as fh:
            fh.write("\n".join(edit(lines)) + "\n")
        r, _ = self.run_pulse(path)
        return r

    def test_missing_unknown_garbled_fail(self):
        def put(name, text):  # the line of parameter `name` replaced by text
            return lambda ls: [text if ln.split() and ln.split()[0] == name else ln for ln in ls]
        cases = {
            "missing": lambda ls: [ln for ln in ls if not ln.startswith("gm7_b3_s")],
            "unknown": lambda ls: ls + ["gm8_b0_s 1e-6"],
            "twice": lambda ls: ls + ["tau_ns 20"],
            "garbled": put("rs_ohm", "rs_ohm 1k0"),
            "extra word": put("tau_ns", "tau_ns 21.6 ns"),
            "negative": put("r1_mim_ohm", "r1_mim_ohm -2590"),
        }
        for name, edit in cases.items():
            r = self.broken(edit)
            self.assertNotEqual(r.returncode, 0, name)
            self.assertIn("FATAL", r.stdout + r.stderr, name)


if __name__ == "__main__":
    unittest.main()
