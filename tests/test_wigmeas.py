"""Short tests of tools/wigmeas.py: known answers tight enough to catch a
factor of 2, a swapped sign or edge; both orders where a worst is picked;
missing or garbled input must fail."""
import math
import os
import tempfile
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import wigmeas as wm  # noqa: E402

CASES = os.path.join(HERE, "cases")


def bandpass(f, f0, q, k):
    s = 2j * np.pi * f
    w0 = 2 * np.pi * f0
    return np.abs(k * (w0 / q) * s / (s * s + s * w0 / q + w0 * w0))


class F0Q(unittest.TestCase):
    def test_known_bandpass(self):
        f = np.logspace(5, 6.2, 301)
        f0, q, g = wm.f0_q_from_ac(f, bandpass(f, 487e3, 3.0, 2.5))
        self.assertAlmostEqual(f0 / 487e3, 1, delta=2e-3)
        self.assertAlmostEqual(q, 3.0, delta=0.03)
        self.assertAlmostEqual(g, 2.5, delta=0.01)

    def test_low_q_and_other_f0(self):
        f = np.logspace(4.5, 7, 501)
        f0, q, _ = wm.f0_q_from_ac(f, bandpass(f, 612e3, 1.5, 1.0))
        self.assertAlmostEqual(f0 / 612e3, 1, delta=2e-3)
        self.assertAlmostEqual(q, 1.5, delta=0.02)

    def test_peak_at_edge_fails(self):
        f = np.logspace(5, 5.5, 50)
        with self.assertRaises(wm.MeasureError):
            wm.f0_q_from_ac(f, bandpass(f, 500e3, 3, 1))

    def test_band_edge_outside_fails(self):
        f = np.logspace(5.65, 5.75, 50)
        with self.assertRaises(wm.MeasureError):
            wm.f0_q_from_ac(f, bandpass(f, 500e3, 3, 1))

    def test_garbled_fails(self):
        f = np.logspace(5, 6, 50)
        m = bandpass(f, 500e3, 3, 1)
        m[10] = np.nan
        with self.assertRaises(wm.MeasureError):
            wm.f0_q_from_ac(f, m)
        with self.assertRaises(wm.MeasureError):
            wm.f0_q_from_ac(f, -bandpass(f, 500e3, 3, 1))
        with self.assertRaises(wm.MeasureError):
            wm.f0_q_from_ac([], [])


class Harmonic(unittest.TestCase):
    def signal(self, a3, a2=0.0, n=4000, cycles=12, f=500e3):
        rng = np.random.default_rng(1)
        t = np.sort(rng.uniform(0, cycles / f, n))
        t[0], t[-1] = 0, cycles / f
        y = 0.6 + 0.02 * np.sin(2 * np.pi * f * t)
        y += a2 * np.sin(4 * np.pi * f * t) + a3 * np.cos(6 * np.pi * f * t + 0.3)
        return t, y

    def test_known_hd3(self):
        t, y = self.signal(0.02 * 10 ** (-40 / 20), a2=0.002)
        self.assertAlmostEqual(wm.harmonic_dbc(t, y, 500e3, 10), -40, delta=0.3)

    def test_second_harmonic_not_third(self):
        t, y = self.signal(0.0002, a2=0.002)
        self.assertAlmostEqual(wm.harmonic_dbc(t, y, 500e3, 10, order=2), -20, delta=0.3)
        self.assertAlmostEqual(wm.harmonic_dbc(t, y, 500e3, 10), -40, delta=0.3)

    def test_short_record_fails(self):
        t, y = self.signal(0.001, cycles=3)
        with self.assertRaises(wm.MeasureError):
            wm.harmonic_dbc(t, y, 500e3, 10)

    def test_garbled_fails(self):
        t, y = self.signal(0.001)
        y[5] = np.inf
        with self.assertRaises(wm.MeasureError):
            wm.harmonic_dbc(t, y, 500e3, 10)


class Noise(unittest.TestCase):
    def test_white(self):
        f = np.logspace(2, 7, 400)
        v = wm.integrate_noise(f, np.full(f.size, 10e-9), 1e3, 5e6)
        self.assertAlmostEqual(v, 10e-9 * math.sqrt(5e6 - 1e3), delta=0.01e-6)

    def test_band_limited(self):
        f = np.linspace(1, 1e7, 200001)
        d = np.where((f > 1e6) & (f < 2e6), 20e-9, 0.0)
        v = wm.integrate_noise(f, d, 1e3, 5e6)
        self.assertAlmostEqual(v, 20e-9 * 1e3, delta=0.1e-6)

    def test_not_covered_fails(self):
        f = np.logspace(4, 7, 100)
        with self.assertRaises(wm.MeasureError):
            wm.integrate_noise(f, np.ones(f.size) * 1e-9, 1e3, 5e6)

    def test_negative_fails(self):
        f = np.logspace(2, 7, 100)
        with self.assertRaises(wm.MeasureError):
            wm.integrate_noise(f, -np.ones(f.size) * 1e-9, 1e3, 5e6)


class Steps(unittest.TestCase):
    def test_known_steps_both_orders(self):
        codes = np.arange(40, 46)
        f0 = codes * 7.0e3
        f0[3] = f0[2] * 0.99  # a reversal of 1% at code 43
        mx, mn = wm.step_stats(codes, f0)
        self.assertAlmostEqual(mn, -1.0, delta=1e-6)
        self.assertAlmostEqual(mx, 100 * (44 / (0.99 * 42) - 1), delta=1e-6)  # 5.82%, code 44
        mx2, mn2 = wm.step_stats(codes[::-1], f0[::-1])
        self.assertEqual((mx, mn), (mx2, mn2))

    def test_gap_fails(self):
        with self.assertRaises(wm.MeasureError):
            wm.step_stats([40, 41, 43], [1.0, 1.1, 1.2])

    def test_garbled_fails(self):
        with self.assertRaises(wm.MeasureError):
            wm.step_stats([40, 41], [1.0, float("nan")])
        with self.assertRaises(wm.MeasureError):
            wm.step_stats([40], [1.0])


class QStep(unittest.TestCase):
    def test_known_code_both_orders(self):
        alpha, beta = 0.0093, 0.012
        g = lambda q: 1 / (alpha * q + beta)  # noqa: E731
        want = round((1 / 3 - beta) / alpha)
        self.assertEqual(wm.qcode_two_point(32, g(32), 48, g(48)), want)
        self.assertEqual(wm.qcode_two_point(48, g(48), 32, g(32)), want)
        self.assertEqual(want, 35)

    def test_gain_rising_fails(self):
        with self.assertRaises(wm.MeasureError):
            wm.qcode_two_point(32, 2.0, 48, 3.0)

    def test_out_of_range_fails(self):
        with self.assertRaises(wm.MeasureError):
            wm.qcode_two_point(32, 1.0, 48, 0.9)

    def test_garbled_fails(self):
        with self.assertRaises(wm.MeasureError):
            wm.qcode_two_point(32, float("nan"), 48, 2.0)
        with self.assertRaises(wm.MeasureError):
            wm.qcode_two_point(32, "3", 48, 2.0)


class PowerCycles(unittest.TestCase):
    def test_power(self):
        t = np.linspace(0, 10e-6, 1001)
        i = np.where(t < 5e-6, 100e-6, 50e-6)
        self.assertAlmostEqual(wm.mean_power(t, i, 1.2, 6e-6, 9e-6), 60e-6, delta=1e-9)
        self.assertAlmostEqual(wm.mean_power(t, i, 1.2, 0, 10e-6), 90e-6, delta=0.5e-6)
        with self.assertRaises(wm.MeasureError):
            wm.mean_power(t, i, 1.2, 9e-6, 11e-6)

    def test_cycles(self):
        t = np.linspace(0, 20e-6, 20001)
        clk = (np.sin(2 * np.pi * 500e3 * t) > 0).astype(float) * 1.2
        self.assertEqual(wm.cycles_between(t, clk, 0.6, 1e-6, 11e-6), 5)
        with self.assertRaises(wm.MeasureError):
            wm.cycles_between(t, clk, 0.6, 11e-6, 1e-6)


class OffEdge(unittest.TestCase):
    def clocked(self, extra=None):
        t = np.linspace(0, 20e-6, 200001)
        clk = np.where((t % 2e-6) < 1e-6, 1.2, 0.0)
        q = np.zeros_like(t)
        # q goes high 1 ns after the edge at 4 us and low 1 ns after 10 us
        q[(t >= 4.001e-6) & (t < 10.001e-6)] = 1.2
        if extra is not None:
            q[(t >= extra[0]) & (t < extra[1])] = 1.2 - q[(t >= extra[0]) & (t < extra[1])]
        return t, q, clk

    def test_clean_output(self):
        t, q, clk = self.clocked()
        self.assertEqual(wm.changes_off_edge(t, q, clk, 0.6, 5e-9), 0)

    def test_falling_edge_glitch(self):
        # a race-through at the falling clock edge at 5 us, undone at 6 us
        t, q, clk = self.clocked(extra=(5.0005e-6, 6.0005e-6))
        self.assertEqual(wm.changes_off_edge(t, q, clk, 0.6, 5e-9), 1)
        # a change 1 ns after a rising edge is not counted, one 20 ns after is
        t, q, clk = self.clocked(extra=(12.020e-6, 14.001e-6))
        self.assertEqual(wm.changes_off_edge(t, q, clk, 0.6, 5e-9), 1)

    def test_garbled_fails(self):
        t, q, clk = self.clocked()
        with self.assertRaises(wm.MeasureError):
            wm.changes_off_edge(t, q, clk, 0.6, 0)
        q[3] = np.nan
        with self.assertRaises(wm.MeasureError):
            wm.changes_off_edge(t, q, clk, 0.6, 5e-9)


class Crossings(unittest.TestCase):
    def test_both_directions_sorted(self):
        t = np.linspace(0, 2e-6, 2001)
        y = np.sin(2 * np.pi * 1e6 * t + 0.1)
        c = wm.crossings(t, y, 0.0)
        want = (np.arange(1, 5) * np.pi - 0.1) / (2 * np.pi * 1e6)
        self.assertEqual(c.size, 4)
        self.assertTrue(np.allclose(c, want, atol=1e-10))

    def test_garbled_fails(self):
        with self.assertRaises(wm.MeasureError):
            wm.crossings([0, 1, 2], [0, np.nan, 1], 0.5)


class EdgeRipple(unittest.TestCase):
    """A 1.0 V rail with a 20 mV dip 30 ns after 1 us and a 5 mV bump at 3 us."""
    t = np.linspace(0, 4e-6, 4001)
    v = (1.0 - 0.020 * np.exp(-((t - 1.03e-6) / 5e-9) ** 2)
         + 0.005 * np.exp(-((t - 3.01e-6) / 5e-9) ** 2))

    def test_known_both_orders(self):
        r = wm.edge_ripple(self.t, self.v, [1e-6, 3e-6], 20e-9, 50e-9)
        self.assertAlmostEqual(r[0] * 1e3, 20.0, delta=0.2)
        self.assertAlmostEqual(r[1] * 1e3, 5.0, delta=0.1)
        r = wm.edge_ripple(self.t, self.v, [3e-6, 1e-6], 20e-9, 50e-9)
        self.assertAlmostEqual(r[0] * 1e3, 5.0, delta=0.1)
        self.assertAlmostEqual(r[1] * 1e3, 20.0, delta=0.2)

    def test_window_misses_dip(self):
        # the dip lies 30 ns after the edge: a window ending 5 ns after it sees almost none of it
        r = wm.edge_ripple(self.t, self.v, [1e-6], 20e-9, 5e-9)
        self.assertLess(r[0] * 1e3, 3.0)

    def test_missing_garbled_fails(self):
        with self.assertRaises(wm.MeasureError):
            wm.edge_ripple(self.t, self.v, [], 20e-9, 50e-9)
        with self.assertRaises(wm.MeasureError):
            wm.edge_ripple(self.t, self.v, [3.99e-6], 20e-9, 50e-9)
        v = self.v.copy()
        v[5] = np.nan
        with self.assertRaises(wm.MeasureError):
            wm.edge_ripple(self.t, v, [1e-6], 20e-9, 50e-9)
        with self.assertRaises(wm.MeasureError):
            wm.edge_ripple(self.t, self.v, [1e-6], 20e-9, 0)


class ReadWrdata(unittest.TestCase):
    def test_good(self):
        x, y1, y2 = wm.read_wrdata(os.path.join(CASES, "good_wrdata.txt"), 3)
        self.assertEqual(list(y2), [0.25, 0.36, 0.49])
        self.assertEqual(list(x), [1e5, 2e5, 3e5])

    def test_garbled_missing_short(self):
        with self.assertRaises(wm.MeasureError):
            wm.read_wrdata(os.path.join(CASES, "garbled_wrdata.txt"), 3)
        with self.assertRaises(wm.MeasureError):
            wm.read_wrdata(os.path.join(CASES, "short_rows_wrdata.txt"), 3)
        with self.assertRaises(wm.MeasureError):
            wm.read_wrdata(os.path.join(CASES, "no_such_file.txt"), 2)


class CodesBefore(unittest.TestCase):
    def setUp(self):
        self.t = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
        # code 64 (bit 6) held, then 96 (bits 6 and 5) from 3 us
        self.bits = [np.zeros(5) for _ in range(7)]
        self.bits[6] = np.full(5, 1.2)
        self.bits[5] = np.array([0, 0, 0, 1.2, 1.2])

    def test_held_and_changed(self):
        self.assertEqual(wm.codes_before(self.t, self.bits, 0.6, 2.5e-6), {64})
        self.assertEqual(wm.codes_before(self.t, self.bits, 0.6, 3.5e-6), {64, 96})
        # LSB first: the bits in the other order read 1, and 1 and 3
        self.assertEqual(wm.codes_before(self.t, self.bits[::-1], 0.6, 2.5e-6), {1})

    def test_missing_garbled_fails(self):
        with self.assertRaises(wm.MeasureError):
            wm.codes_before(self.t, [], 0.6, 2e-6)
        with self.assertRaises(wm.MeasureError):
            wm.codes_before(self.t, self.bits, 0.6, 0.0)
        self.bits[2][1] = np.nan
        with self.assertRaises(wm.MeasureError):
            wm.codes_before(self.t, self.bits, 0.6, 2e-6)


if __name__ == "__main__":
    unittest.main()


class CodeAtEdges(unittest.TestCase):
    """A 3-bit code stepping 5 -> 2 -> 6 between clock edges."""

    def setUp(self):
        self.t = np.linspace(0, 10e-6, 10001)
        self.clk = np.where((self.t % 2e-6) < 1e-6, 0.0, 1.2)  # rises at 1, 3, 5, 7, 9 us
        code = np.where(self.t < 4e-6, 5, np.where(self.t < 8e-6, 2, 6))
        self.bits = [np.where((code >> k) & 1, 1.2, 0.0) for k in range(3)]

    def test_known_codes(self):
        n, c = wm.code_at_edges(self.t, self.clk, self.bits, 0.6, 0.0)
        self.assertEqual(list(n), [1, 2, 3, 4, 5])
        self.assertEqual(list(c), [5, 5, 2, 2, 6])  # LSB first: a swapped order gives 5, 5, 2, 2, 3

    def test_start_skips_edges(self):
        n, c = wm.code_at_edges(self.t, self.clk, self.bits, 0.6, 4e-6)
        self.assertEqual(list(c), [2, 2, 6])

    def test_no_edge_or_garbled_fails(self):
        with self.assertRaises(wm.MeasureError):
            wm.code_at_edges(self.t, self.clk, self.bits, 0.6, 9.5e-6)
        with self.assertRaises(wm.MeasureError):
            wm.code_at_edges(self.t, self.clk, [self.bits[0][:-1]], 0.6, 0.0)
        with self.assertRaises(wm.MeasureError):
            wm.code_at_edges(self.t, self.clk, [], 0.6, 0.0)


class EdgePhase(unittest.TestCase):
    """A 500 kHz clock (rising at 1, 3, 5, 7, 9 us) and a data square wave
    shifted by a known time each way."""

    def setUp(self):
        self.t = np.linspace(0, 10e-6, 100001)
        self.clk = np.where((self.t % 2e-6) < 1e-6, 0.0, 1.2)

    def square(self, shift):
        return np.where(((self.t - shift) % 2e-6) < 1e-6, 0.0, 1.2)

    def test_known_lead_and_lag(self):
        # data 100 ns early: leads by 2 pi 500k 100n = 0.31416 rad; late: lags
        te, ph = wm.edge_phase(self.t, self.clk, self.square(-100e-9), 0.6, 500e3, 0.0)
        self.assertEqual(len(te), 5)
        np.testing.assert_allclose(ph, 0.314159, atol=2e-3)
        te, ph = wm.edge_phase(self.t, self.clk, self.square(250e-9), 0.6, 500e3, 0.0)
        np.testing.assert_allclose(ph, -0.785398, atol=2e-3)

    def test_start_skips_edges(self):
        te, ph = wm.edge_phase(self.t, self.clk, self.square(0.0), 0.6, 500e3, 4e-6)
        np.testing.assert_allclose(te, [5e-6, 7e-6, 9e-6], atol=2e-10)

    def test_missing_garbled_fails(self):
        with self.assertRaises(wm.MeasureError):
            wm.edge_phase(self.t, self.clk, np.zeros_like(self.t), 0.6, 500e3, 0.0)
        bad = self.square(0.0)
        bad[7] = np.nan
        with self.assertRaises(wm.MeasureError):
            wm.edge_phase(self.t, self.clk, bad, 0.6, 500e3, 0.0)
        with self.assertRaises(wm.MeasureError):
            wm.edge_phase(self.t, self.clk, self.square(0.0), 0.6, 0.0, 0.0)


class SettleCount(unittest.TestCase):
    def test_known_counts(self):
        r = [-280.0, 157.0, 4.7, -18.0, 3.3, 1.2, -0.6, 0.0]
        self.assertEqual(wm.settle_count(r, 6.0), 5)   # -18 at m = 4 is the last over
        self.assertEqual(wm.settle_count(r, 20.0), 3)
        self.assertEqual(wm.settle_count([0.1, -0.2], 1.0), 1)
        # the sign does not matter: the same sequence negated
        self.assertEqual(wm.settle_count([-x for x in r], 6.0), 5)

    def test_unsettled_garbled_fails(self):
        with self.assertRaises(wm.MeasureError):
            wm.settle_count([1.0, 0.5, 7.0], 6.0)
        with self.assertRaises(wm.MeasureError):
            wm.settle_count([1.0, float("nan")], 6.0)
        with self.assertRaises(wm.MeasureError):
            wm.settle_count([], 6.0)
        with self.assertRaises(wm.MeasureError):
            wm.settle_count([1.0], 0.0)


class ReadFigures(unittest.TestCase):
    def write(self, text):
        fd, path = tempfile.mkstemp(suffix=".log")
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_known(self):
        p = self.write("trim_retries = 0\ncode = 75\nf0_khz = 501.1\nnoise line\n")
        f = wm.read_figures(p, ("code", "f0_khz"))
        self.assertEqual(f["code"], 75)
        self.assertAlmostEqual(f["f0_khz"], 501.1)

    def test_missing_and_garbled_fail(self):
        with self.assertRaises(wm.MeasureError):
            wm.read_figures(self.write("code = 75\n"), ("code", "qcode"))
        with self.assertRaises(wm.MeasureError):
            wm.read_figures(self.write("code = 7x5\n"), ("code",))
        with self.assertRaises(wm.MeasureError):
            wm.read_figures("/nonexistent/command.log")
