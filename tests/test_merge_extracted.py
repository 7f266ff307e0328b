"""Short tests of tools/merge_extracted.py: a known merge (instance count, m
sums, area means that keep the totals), devices that differ in one net, in W
or in drain/source order stay apart, other elements are kept as written, and
garbled or missing input fails with a non-zero exit and writes nothing."""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "merge_extracted.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import merge_extracted as me  # noqa: E402

CASES = os.path.join(HERE, "cases")


def read(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read().splitlines()


def instances(lines):
    """name -> (nets, params as numbers) of every sg13 MOS line."""
    out = {}
    for line in lines:
        dev = me.parse_mos(line, me.MOS_MODELS)
        if dev:
            out[dev["name"]] = (dev["nets"], {k: me.spice_number(v) for k, v in dev["params"].items()})
    return out


class SpiceNumber(unittest.TestCase):
    def test_suffixes(self):
        self.assertAlmostEqual(me.spice_number("0.102p") / 1.02e-13, 1, places=12)
        self.assertAlmostEqual(me.spice_number("10u") / 1e-5, 1, places=12)
        self.assertAlmostEqual(me.spice_number("1.6342m") / 1.6342e-3, 1, places=12)
        self.assertAlmostEqual(me.spice_number("2meg") / 2e6, 1, places=12)
        self.assertEqual(me.spice_number("1e15"), 1e15)

    def test_garbled(self):
        for text in ("0.1xp", "", "p", "1..2u"):
            with self.assertRaises(me.NetlistError):
                me.spice_number(text)


class Merge(unittest.TestCase):
    def setUp(self):
        self.out, self.n_dev, self.n_inst = me.merge(read("merge_good.spice"))
        self.inst = instances(self.out)

    def test_counts_and_m(self):
        self.assertEqual((self.n_dev, self.n_inst), (12, 8))
        m = {k: v[1].get("m", 1) for k, v in self.inst.items()}
        self.assertEqual(m, {"X1": 3, "X4": 1, "X5": 1, "X6": 1, "X7": 3,
                             "X11": 1, "X12": 2, "X13": 1})
        self.assertEqual(sum(m.values()), 13)  # every device once (X7 was m = 2)

    def test_area_is_the_mean_and_total_kept(self):
        p = self.inst["X1"][1]
        self.assertAlmostEqual(p["ad"] / 0.2e-12, 1, places=9)   # (0.1 + 0.4 + 0.1) / 3
        self.assertAlmostEqual(p["as"] / 0.1e-12, 1, places=9)
        self.assertAlmostEqual(p["m"] * p["ad"] / 0.6e-12, 1, places=9)
        q = self.inst["X7"][1]                                   # m = 2 at 0.2p, m = 1 at 0.5p
        self.assertAlmostEqual(q["ad"] / 0.3e-12, 1, places=9)
        self.assertAlmostEqual(q["as"] / 0.2e-12, 1, places=9)
        z = self.inst["X12"][1]
        self.assertEqual((z["as"], z["ps"]), (0, 0))
        self.assertAlmostEqual(self.inst["X13"][1]["as"] / 463e-12, 1, places=9)

    def test_one_net_or_w_or_order_apart(self):
        self.assertEqual(self.inst["X4"][0], ("y", "a", "n2", "vss"))
        self.assertAlmostEqual(self.inst["X5"][1]["w"] / 0.3e-6, 1, places=9)
        self.assertEqual(self.inst["X6"][0], ("n1", "a", "y", "vss"))
        self.assertNotIn("X2", self.inst)
        self.assertNotIn("X8", self.inst)
        self.assertNotIn("X14", self.inst)

    def test_other_lines_kept_in_place(self):
        src = read("merge_good.spice")
        for line in ("C1 y vss 2.5e-15", "X9 r1 vss cap_cmim l=47.6u w=47.6u",
                     "X10 r1 y vss rppd l=11.5u w=1u b=0", "R1 n1 0 1e15", ".ends cell",
                     ".subckt cell a b y vdd vss en", src[0]):
            self.assertEqual(self.out.count(line), 1, line)
        self.assertEqual(self.out[1], ".subckt cell a b y vdd vss en")
        names = [ln.split()[0] for ln in self.out if ln and ln[0] in "XCR"]
        self.assertEqual(names, ["X1", "C1", "X4", "X5", "X6", "X7", "X9", "X10", "R1",
                                 "X11", "X12", "X13"])
        self.assertFalse(any(ln.startswith("+") for ln in self.out))

    def test_both_orders(self):
        src = read("merge_good.spice")
        i1 = next(i for i, ln in enumerate(src) if ln.startswith("X1 "))
        i2 = next(i for i, ln in enumerate(src) if ln.startswith("X2 "))
        src[i1], src[i2] = src[i2], src[i1]
        inst = instances(me.merge(src)[0])
        self.assertIn("X2", inst)
        self.assertEqual(inst["X2"][1]["m"], 3)
        self.assertAlmostEqual(inst["X2"][1]["ad"] / 0.2e-12, 1, places=9)

    def test_merged_netlist_merges_to_itself(self):
        again, n_dev, n_inst = me.merge(self.out)
        self.assertEqual((n_dev, n_inst), (8, 8))
        self.assertEqual(instances(again), self.inst)


class Command(unittest.TestCase):
    def run_tool(self, case, out):
        return subprocess.run([sys.executable, TOOL, case, out], capture_output=True, text=True)

    def test_good_writes_generated_netlist(self):
        with tempfile.TemporaryDirectory() as d:
            out = os.path.join(d, "m.spice")
            r = self.run_tool(os.path.join(CASES, "merge_good.spice"), out)
            self.assertEqual(r.returncode, 0, r.stderr)
            with open(out) as fh:
                lines = fh.read().splitlines()
            self.assertTrue(lines[0].startswith("* Generated by tools/merge_extracted.py"))
            self.assertIn("12 MOS devices merged into 8 instances", lines[0])
            self.assertEqual(lines[2], ".subckt cell a b y vdd vss en")

    def test_bad_input_fails_and_writes_nothing(self):
        with tempfile.TemporaryDirectory() as d:
            out = os.path.join(d, "m.spice")
            for case in ("merge_garbled_nets.spice", "merge_garbled_param.spice",
                         "merge_garbled_order.spice", "merge_no_width.spice",
                         "merge_no_subckt.spice", "merge_no_ends.spice", "no_such_file.spice"):
                r = self.run_tool(os.path.join(CASES, case), out)
                self.assertNotEqual(r.returncode, 0, case)
                self.assertIn("merge_extracted:", r.stderr, case)
                self.assertFalse(os.path.exists(out), case)


if __name__ == "__main__":
    unittest.main()
