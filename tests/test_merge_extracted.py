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


class Groups(unittest.TestCase):
    """--max-units 8 on tests/cases/merge_groups.spice."""
    def setUp(self):
        self.src = read("merge_groups.spice")
        self.out, self.n_dev, self.n_inst = me.merge(self.src, max_units=8)
        self.inst = instances(self.out)

    def sets(self):
        """prefix (A, B, C, D) -> list of (name, m) in order written."""
        out = {}
        for line in self.out:
            dev = me.parse_mos(line, me.MOS_MODELS)
            if dev:
                out.setdefault(dev["name"][1], []).append(
                    (dev["name"], me.spice_number(dev["params"].get("m", "1"))))
        return out

    def test_known_groups(self):
        s = self.sets()
        self.assertEqual([m for _, m in s["A"]], [8] * 8)
        self.assertEqual([m for _, m in s["B"]], [7, 7, 6])
        self.assertEqual(s["C"], [("XC1", 3)])
        self.assertEqual(s["D"], [("XD1", 1), ("XD2", 1)])   # source n1 against n2
        self.assertEqual([n for n, _ in s["A"]], [f"XA{1 + 8 * k}" for k in range(8)])
        self.assertEqual([n for n, _ in s["B"]], ["XB1", "XB8", "XB15"])
        self.assertEqual((self.n_dev, self.n_inst), (89, 14))

    def test_area_mean_per_group_total_kept(self):
        ads = [self.inst[n][1]["ad"] for n in ("XB1", "XB8", "XB15")]
        # written to 9 digits
        self.assertAlmostEqual(ads[0] / (1.3e-12 / 7), 1, places=7)   # 4 x 0.1p + 3 x 0.3p
        self.assertAlmostEqual(ads[1] / (1.5e-12 / 7), 1, places=7)   # 3 x 0.1p + 4 x 0.3p
        self.assertAlmostEqual(ads[2] / 0.2e-12, 1, places=9)
        total = sum(self.inst[n][1]["m"] * self.inst[n][1]["ad"] for n in ("XB1", "XB8", "XB15"))
        self.assertAlmostEqual(total / 4.0e-12, 1, places=7)

    def test_other_lines_and_order(self):
        self.assertEqual(self.out.count("C1 y vss 2.5e-15"), 1)
        names = [ln.split()[0] for ln in self.out if ln and ln[0] in "XC"]
        self.assertEqual(names, [f"XA{1 + 8 * k}" for k in range(8)] + ["C1", "XB1", "XB8", "XB15",
                                                                        "XC1", "XD1", "XD2"])

    def test_no_limit_is_one_instance_a_set(self):
        inst = instances(me.merge(self.src)[0])
        self.assertEqual((inst["XA1"][1]["m"], inst["XB1"][1]["m"], inst["XC1"][1]["m"]), (64, 20, 3))

    def test_grouped_netlist_groups_to_itself(self):
        again, n_dev, n_inst = me.merge(self.out, max_units=8)
        self.assertEqual((n_dev, n_inst), (14, 14))
        self.assertEqual(instances(again), self.inst)

    def test_split_sizes(self):
        def sizes(n, k):
            return [len(g) for g in me.split_groups([{"params": {}}] * n, k)]
        self.assertEqual(sizes(64, 8), [8] * 8)
        self.assertEqual(sizes(20, 8), [7, 7, 6])
        self.assertEqual(sizes(16, 8), [8, 8])
        self.assertEqual(sizes(9, 8), [5, 4])
        self.assertEqual(sizes(1, 8), [1])
        big = [{"params": {"m": "12"}}, {"params": {}}, {"params": {}}]
        self.assertEqual([len(g) for g in me.split_groups(big, 8)], [1, 2])   # never split a device

    def test_bad_limit(self):
        for bad in (0, -3, 2.5):
            with self.assertRaises(me.NetlistError):
                me.merge(self.src, max_units=bad)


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

    def test_max_units_writes_groups(self):
        with tempfile.TemporaryDirectory() as d:
            out = os.path.join(d, "g.spice")
            r = subprocess.run([sys.executable, TOOL, os.path.join(CASES, "merge_groups.spice"),
                                out, "--max-units", "8"], capture_output=True, text=True)
            self.assertEqual(r.returncode, 0, r.stderr)
            with open(out) as fh:
                head = fh.readline()
            self.assertIn("89 MOS devices merged into 14 instances (at most 8 units an instance)", head)

    def test_garbled_input_fails_with_limit(self):
        with tempfile.TemporaryDirectory() as d:
            out = os.path.join(d, "g.spice")
            for case, extra in (("merge_garbled_nets.spice", ["--max-units", "8"]),
                                ("merge_garbled_param.spice", ["--max-units", "8"]),
                                ("merge_groups.spice", ["--max-units", "0"])):
                r = subprocess.run([sys.executable, TOOL, os.path.join(CASES, case), out] + extra,
                                   capture_output=True, text=True)
                self.assertNotEqual(r.returncode, 0, case)
                self.assertIn("merge_extracted:", r.stderr, case)
                self.assertFalse(os.path.exists(out), case)
            r = subprocess.run([sys.executable, TOOL, os.path.join(CASES, "merge_groups.spice"), out,
                                "--max-units", "eight"], capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0)
            self.assertFalse(os.path.exists(out))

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
