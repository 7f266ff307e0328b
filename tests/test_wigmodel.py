"""Short tests of tools/wigmodel.py (the model bench's measurements): known
answers tight enough to catch a factor of 2 or a swapped sign; both orders
where a worst is picked; missing or garbled input must fail."""
import math
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import wigmeas as wm  # noqa: E402
import wigmodel as wmo  # noqa: E402

CASES = os.path.join(HERE, "cases")
F = 500e3
W = 2 * math.pi * F


class Echo(unittest.TestCase):
    def test_good(self):
        fig = wmo.read_echo(os.path.join(CASES, "model_echo_good.txt"))
        self.assertEqual(len(fig), 3)  # the .meas line `tir = ...` is not a figure
        self.assertAlmostEqual(fig["comp_a_td_rise_ns"], 43.83)
        self.assertAlmostEqual(fig["v1_cm_off_v"], -1.5e-3)

    def test_missing_name_fails(self):
        fig = wmo.read_echo(os.path.join(CASES, "model_echo_good.txt"))
        with self.assertRaises(wmo.ModelError):
            fig["comp_b_td_rise_ns"]

    def test_garbled_twice_missing_fail(self):
        for name in ("model_echo_garbled.txt", "model_echo_twice.txt", "no_such_file.txt"):
            with self.assertRaises(wmo.ModelError):
                wmo.read_echo(os.path.join(CASES, name))


def yfig(unit_gm=1.0e-6, tau=20e-9, cgd=2e-15, ci=50e-15, ci_off=17e-15, co=0.5e-15,
         go=5e-9, u2=0.62e-6, c6=45e-15, ci6=47e-15, sign=1):
    """Two-port figures of ideal arrays: a unit's gm with a pole tau and a
    gate-drain feedthrough cgd, on-less-off capacitances per unit."""
    g = {}
    p = 1 / (1 + 1j * W * tau)
    for st in range(8):
        on7 = (1 << (st - 1)) if st else 0
        on6 = (1 << (st - 1)) if 1 <= st <= 6 else 0
        y7 = {"y11": 1j * W * (127 * ci_off + on7 * ci + cgd * 127),
              "y21": sign * on7 * unit_gm * p - 1j * W * cgd * 127,
              "y12": -1j * W * cgd * 127,
              "y22": on7 * go + 1j * W * (127 * 3e-15 + on7 * co + cgd * 127)}
        y6 = {"y11": 1j * W * (63 * 15e-15 + on6 * ci6),
              "y21": on6 * u2,
              "y12": 0j,
              "y22": 1j * W * on6 * (c6 - ci6)}
        for arr, ys in (("a7", y7), ("a6", y6)):
            for n, v in ys.items():
                g[f"s{st}_{arr}_{n}_re"] = v.real
                g[f"s{st}_{arr}_{n}_im"] = v.imag
    return wmo.Figures("test", g)


class Bits(unittest.TestCase):
    def test_known_arrays(self):
        out = wmo.bits_from_yparams(yfig(), F)
        self.assertAlmostEqual(out["tau_ns"], 20.0, delta=0.01)
        for k in range(7):
            self.assertAlmostEqual(out[f"gm7_b{k}_s"] / ((1 << k) * 1e-6), 1, delta=1e-6)
            self.assertAlmostEqual(out[f"ci7_b{k}_f"] / ((1 << k) * 50e-15), 1, delta=1e-6)
            self.assertAlmostEqual(out[f"co7_b{k}_f"] / ((1 << k) * 0.5e-15), 1, delta=1e-6)
            self.assertAlmostEqual(out[f"go7_b{k}_s"] / ((1 << k) * 5e-9), 1, delta=1e-6)
        for k in range(6):
            self.assertAlmostEqual(out[f"g6_b{k}_s"] / ((1 << k) * 0.62e-6), 1, delta=1e-6)
            self.assertAlmostEqual(out[f"c6_b{k}_f"] / ((1 << k) * 45e-15), 1, delta=1e-6)
            self.assertAlmostEqual(out[f"ci6_b{k}_f"] / ((1 << k) * 47e-15), 1, delta=1e-6)

    def test_lead_gives_no_pole(self):
        out = wmo.bits_from_yparams(yfig(tau=-5e-9), F)
        self.assertEqual(out["tau_ns"], 0.0)

    def test_swapped_sign_fails(self):
        with self.assertRaises(wmo.ModelError):
            wmo.bits_from_yparams(yfig(sign=-1), F)

    def test_missing_figure_fails(self):
        fig = yfig()
        del fig["s3_a7_y21_im"]
        with self.assertRaises(wmo.ModelError):
            wmo.bits_from_yparams(fig, F)


def node_y(f, g=1e-6, cd=5e-12, cm=15e-12, r=3e3):
    w = 2 * np.pi * np.asarray(f)
    return g + 1j * w * cd + 1j * w * cm / (1 + 1j * w * r * cm)


class FitNode(unittest.TestCase):
    F = np.logspace(np.log10(150e3), np.log10(2e6), 12)

    def test_known_node(self):
        g, cd, cm, r = wmo.fit_node(self.F, node_y(self.F))
        self.assertAlmostEqual(g / 1e-6, 1, delta=1e-3)
        self.assertAlmostEqual(cd / 5e-12, 1, delta=1e-3)
        self.assertAlmostEqual(cm / 15e-12, 1, delta=1e-3)
        self.assertAlmostEqual(r / 3e3, 1, delta=1e-3)

    def test_other_node(self):
        g, cd, cm, r = wmo.fit_node(self.F, node_y(self.F, 3e-6, 2e-12, 20e-12, 1.5e3))
        self.assertAlmostEqual(cd / 2e-12, 1, delta=1e-3)
        self.assertAlmostEqual(r / 1.5e3, 1, delta=1e-3)

    def test_no_branch(self):
        y = 1e-3 + 1j * 2 * np.pi * self.F * 2.5e-12
        g, cd, cm, r = wmo.fit_node(self.F, y, branch=False)
        self.assertAlmostEqual(g / 1e-3, 1, delta=1e-6)
        self.assertAlmostEqual(cd / 2.5e-12, 1, delta=1e-6)
        self.assertEqual((cm, r), (0.0, 0.0))

    def test_garbled_fails(self):
        y = node_y(self.F)
        y[3] = np.nan
        with self.assertRaises(wmo.ModelError):
            wmo.fit_node(self.F, y)
        with self.assertRaises(wmo.ModelError):
            wmo.fit_node(self.F[:3], node_y(self.F[:3]))
        # an inductive node is no capacitor bank
        with self.assertRaises(wmo.ModelError):
            wmo.fit_node(self.F, 1e-6 - 1j / (2 * np.pi * self.F * 1e-3))


def simulate(deriv, n_state, x_of_t, dt, t_end):
    """RK4 of a linear system driven by x(t): returns t, x, output (state 0)."""
    t = np.arange(0, t_end, dt)
    s = np.zeros(n_state)
    out = np.zeros(t.size)
    for i, ti in enumerate(t):
        out[i] = s[0]
        k1 = deriv(s, x_of_t(ti))
        k2 = deriv(s + dt / 2 * k1, x_of_t(ti + dt / 2))
        k3 = deriv(s + dt / 2 * k2, x_of_t(ti + dt / 2))
        k4 = deriv(s + dt * k3, x_of_t(ti + dt))
        s = s + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return t, np.array([x_of_t(ti) for ti in t]), out


def pulse(t, width=200e-9, t0=100e-9):
    return 0.5e-3 * (1 - math.cos(2 * math.pi * (t - t0) / width)) if t0 <= t < t0 + width else 0.0


class Transfer(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # bandpass: x'' ... H = (w0/Q) s / (s^2 + s w0/Q + w0^2), f0 487 kHz, Q 3
        w0, q = 2 * math.pi * 487e3, 3.0

        def bp(s, x):
            return np.array([-w0 / q * s[0] - w0 * s[1] + w0 / q * x, w0 * s[0]])
        cls.t, cls.x, cls.y = simulate(bp, 2, pulse, 4e-9, 40e-6)

    def test_known_bandpass(self):
        f = np.logspace(np.log10(150e3), np.log10(2e6), 300)
        h = wmo.transfer_from_pulse(self.t, self.x, self.y, f)
        f0, q, g = wm.f0_q_from_ac(f, np.abs(h))
        self.assertAlmostEqual(f0 / 487e3, 1, delta=1e-3)
        self.assertAlmostEqual(q, 3.0, delta=0.03)
        self.assertAlmostEqual(g, 1.0, delta=0.01)
        # in phase at f0: a swapped sign would read 180 degrees
        h0 = wmo.transfer_from_pulse(self.t, self.x, self.y, [487e3])[0]
        self.assertLess(abs(np.angle(h0)), 0.01)

    def test_swapped_records_differ(self):
        f = np.logspace(np.log10(150e3), np.log10(2e6), 300)
        h = wmo.transfer_from_pulse(self.t, self.y, self.x, f)
        with self.assertRaises(wm.MeasureError):
            wm.f0_q_from_ac(f, np.abs(h))  # 1/H has a dip, not a peak

    def test_truncated_fails(self):
        n = self.t.size // 20
        with self.assertRaises(wmo.ModelError):
            wmo.transfer_from_pulse(self.t[:n], self.x[:n], self.y[:n], [500e3])

    def test_garbled_fails(self):
        t = self.t.copy()
        t[50] += 1e-9
        with self.assertRaises(wmo.ModelError):
            wmo.transfer_from_pulse(t, self.x, self.y, [500e3])
        y = self.y.copy()
        y[10] = np.nan
        with self.assertRaises(wmo.ModelError):
            wmo.transfer_from_pulse(self.t, self.x, y, [500e3])


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(wmo.worst_err_pct([(101.0, 100.0), (97.0, 100.0)]), 3.0, places=9)
        self.assertAlmostEqual(wmo.worst_err_pct([(97.0, 100.0), (101.0, 100.0)]), 3.0, places=9)
        # model over reference, not the other way round
        self.assertAlmostEqual(wmo.worst_err_pct([(100.0, 98.0)]), 100 * (100 / 98 - 1), places=9)

    def test_bad_fails(self):
        for pairs in ([], [(1.0, 0.0)], [(float("nan"), 1.0)], [(-1.0, 1.0)], [("1", 1.0)]):
            with self.assertRaises(wmo.ModelError):
                wmo.worst_err_pct(pairs)


def params_nominal():
    p = {}
    with open(os.path.join(HERE, "..", "model", "params_nominal.txt")) as fh:
        for line in fh:
            w = line.split("#")[0].split()
            if w:
                p[w[0]] = float(w[1])
    return p


class ParamsAndPulse(unittest.TestCase):
    def test_node_c_and_ls3(self):
        p = params_nominal()
        c72 = wmo.node_c(p, 2, 72, 72, 32)
        want = p["c2_base_f"] + sum(p[f"co7_b{k}_f"] + p[f"ci7_b{k}_f"] for k in (3, 6)) + p["ci6_b5_f"]
        self.assertAlmostEqual(c72 / want, 1, delta=1e-12)
        fig = wmo.Figures("t", {"unit_gm_ss_s": 1e-6, "unit_gm_ls_s": 1.01e-6,
                                "unit_cg_ss_f": 60e-15, "unit_cg_ls_f": 60e-15})
        self.assertAlmostEqual(wmo.ls3_from_swing(fig, 0.15, p), 0.01 / (0.75 * 0.15 ** 2), places=9)
        fig["unit_cg_ls_f"] = 61.2e-15  # gate charge up 2%: f0 down by the gate share of it
        share = 1 - p["c2_mim_f"] / (c72 + p["c2_mim_f"])
        self.assertAlmostEqual(wmo.ls3_from_swing(fig, 0.15, p),
                               (0.01 - share * 0.02) / (0.75 * 0.15 ** 2), places=9)

    def test_write_params(self):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "p.txt")
            wmo.write_params(path, {"b": 2.0, "a": 1.5}, "a test")
            with open(path) as fh:
                lines = fh.read().splitlines()
            self.assertTrue(lines[0].startswith("# generated by a test"))
            self.assertEqual([ln.split()[0] for ln in lines[1:]], ["a", "b"])
            with self.assertRaises(wmo.ModelError):
                wmo.write_params(path, {"a": float("nan")}, "a test")

    def test_read_pulse_fails(self):
        with self.assertRaises(wmo.ModelError):
            wmo.read_pulse(os.path.join(CASES, "model_pulse_bad_columns.txt"), (48,))
        with self.assertRaises(wmo.ModelError):
            wmo.read_pulse(os.path.join(CASES, "no_such_file.txt"), (48,))
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "p.dat")
            with open(path, "w") as fh:
                for i in range(200):
                    fh.write(f"72 {i * 8e-9:.6e} 0.0 0.0\n")
            self.assertEqual(wmo.read_pulse(path, (72,))[72][0].size, 200)
            with self.assertRaises(wmo.ModelError):
                wmo.read_pulse(path, (48, 72))  # code 48 missing


class McStats(unittest.TestCase):
    def test_known(self):
        e = [1.0, -1.0, 3.5, -4.5, 2.0]
        st = wmo.mc_stats(e, [True] * 5)
        self.assertAlmostEqual(st["mean"], 0.2, places=12)
        self.assertAlmostEqual(st["sigma"], float(np.std(e, ddof=1)), places=12)
        self.assertAlmostEqual(st["hi3"], 0.2 + 3 * st["sigma"], places=12)
        self.assertAlmostEqual(st["abs3"], st["hi3"], places=12)
        self.assertAlmostEqual(st["worst"], 4.5, places=12)
        self.assertAlmostEqual(st["yield_4"], 0.8, places=12)
        self.assertAlmostEqual(st["yield_3"], 0.6, places=12)

    def test_both_orders_and_sign(self):
        a = wmo.mc_stats([1.0, 2.0, -5.0], [True] * 3)
        b = wmo.mc_stats([-5.0, 2.0, 1.0], [True] * 3)
        self.assertEqual(a, b)
        c = wmo.mc_stats([-1.0, -2.0, 5.0], [True] * 3)
        self.assertAlmostEqual(c["mean"], -a["mean"], places=12)
        self.assertAlmostEqual(c["abs3"], a["abs3"], places=12)

    def test_unfinished_draw_is_a_miss(self):
        st = wmo.mc_stats([0.5, float("nan"), -0.5], [True, False, True])
        self.assertEqual(st["n_ok"], 2)
        self.assertAlmostEqual(st["yield_4"], 2 / 3, places=12)

    def test_bad_fails(self):
        for e, ok in (([1.0], [True]), ([1.0, 2.0], [True]), ([1.0, float("inf")], [True, True]),
                      ([1.0, 2.0, 3.0], [True, False, False])):
            with self.assertRaises(wmo.ModelError):
                wmo.mc_stats(e, ok)


if __name__ == "__main__":
    unittest.main()
