import os
import shutil
import tempfile
import unittest

import numpy as np

from halver import measure
from halver.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
SAMPLE = os.path.join(CASES, "rc_sine.txt")
F_IN = 4.5e9
T_OUT = 2 / F_IN


def adler_edges(detune, lock, tstop, steps_per_cycle=20):
    """Output crossings of Adler's equation from zero phase: d(psi)/dt = 2 pi (detune - lock sin psi)."""
    step = T_OUT / steps_per_cycle
    count = int(tstop / step) + 1
    psi = np.zeros(count)
    for index in range(1, count):
        psi[index] = psi[index - 1] + step * 2 * np.pi * (detune - lock * np.sin(psi[index - 1]))
    cycles = np.arange(int(tstop / T_OUT) - 1)
    phase = np.degrees(np.interp(cycles * T_OUT, np.arange(count) * step, psi))
    return (cycles + phase / 360.0) * T_OUT


def output_edges(phase, t_ref=0.0):
    """Output rising crossings with the given phase (degrees) on each cycle."""
    phase = np.asarray(phase, dtype=float)
    return t_ref + (np.arange(len(phase)) + phase / 360.0) * T_OUT


class ReadTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        with open(SAMPLE) as handle:
            self.lines = handle.read().splitlines()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, lines):
        path = os.path.join(self.folder, "case.txt")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def test_ngspice_sample(self):
        data = measure.read_wrdata(SAMPLE)
        self.assertEqual(list(data), ["time", "v(in)", "v(out)"])
        self.assertEqual(len(data["time"]), 108)
        self.assertTrue(np.all(np.diff(data["time"]) > 0))
        expected = np.sin(2 * np.pi * 100e6 * data["time"])
        self.assertLess(np.max(np.abs(data["v(in)"] - expected)), 1e-6)

    def test_repeated_time_dropped(self):
        lines = self.lines[:5] + [self.lines[4]] + self.lines[5:]
        data = measure.read_wrdata(self.write(lines))
        self.assertEqual(len(data["time"]), 108)

    def test_bad_input_raises(self):
        row = self.lines[3].split()
        backward = self.lines[:3] + [self.lines[4], self.lines[3]] + self.lines[5:]
        bad = {
            "empty": [],
            "no header": self.lines[1:],
            "column count": self.lines[:3] + [" ".join(row[:2])] + self.lines[4:],
            "garbled": self.lines[:3] + [" ".join([row[0], "1.2.3e-3", row[2]])],
            "nan": self.lines[:3] + [" ".join([row[0], "nan", row[2]])],
            "backward": backward,
        }
        for name, lines in bad.items():
            with self.subTest(name):
                with self.assertRaises(MeasureError):
                    measure.read_wrdata(self.write(lines))
        with self.assertRaises(MeasureError):
            measure.read_wrdata(os.path.join(self.folder, "missing.txt"))


class PhaseTest(unittest.TestCase):
    def test_divided_sine(self):
        time = np.arange(0, 40e-9, 1e-12)
        vin = np.sin(2 * np.pi * F_IN * time + 0.3)
        t_ref = (2 * np.pi - 0.3) / (2 * np.pi * F_IN)
        vout = np.sin(np.pi * F_IN * (time - t_ref) - np.radians(37.0))

        input_edges = measure.crossings(time, vin, "rising")
        self.assertAlmostEqual(input_edges[0], t_ref, delta=1e-15)
        phase = measure.output_phase(measure.crossings(time, vout, "rising"), F_IN, input_edges[0])
        self.assertLess(np.max(np.abs(phase - 37.0)), 0.1)

        falling = measure.output_phase(measure.crossings(time, vout, "falling"), F_IN, input_edges[0])
        self.assertLess(np.max(np.abs(falling - 217.0)), 0.1)

    def test_crossings_at_a_level(self):
        # 0.9 + 0.5 sin(2 pi f t) passes 1.15 rising at 1/12 of a period and falling at 5/12
        period = 1e-9
        time = np.arange(0, 3 * period, 1e-13)
        signal = 0.9 + 0.5 * np.sin(2 * np.pi * time / period)
        rising = measure.crossings(time, signal, "rising", level=1.15)
        falling = measure.crossings(time, signal, "falling", level=1.15)
        np.testing.assert_allclose(rising, (np.arange(3) + 1 / 12) * period, atol=1e-15)
        np.testing.assert_allclose(falling, (np.arange(3) + 5 / 12) * period, atol=1e-15)
        self.assertEqual(len(measure.crossings(time, signal, "rising", level=1.5)), 0)
        with self.assertRaises(ValueError):
            measure.crossings(time, signal, "both")

    def test_wrap(self):
        wrapped = measure.wrap([90.0, -90.0, 90.5, 270.0, 179.5, -181.0])
        np.testing.assert_allclose(wrapped, [90.0, 90.0, -89.5, 90.0, -0.5, -1.0])

    def test_final_across_seam(self):
        self.assertAlmostEqual(measure.final_phase([179.0, 1.0, 359.0, 181.0]), 0.0, delta=1e-9)
        self.assertAlmostEqual(measure.final_phase([10.0, 190.0]), 10.0, delta=1e-9)


class LockTest(unittest.TestCase):
    def test_locked_across_seam(self):
        # 30 cycles far from lock, then 179.5 degrees with seeded jitter that straddles 180
        jitter = np.random.default_rng(7).uniform(-0.9, 0.9, 195)
        phase = np.concatenate((np.full(30, 120.0), 179.5 + jitter))
        edges = output_edges(phase, t_ref=1e-9)
        lock = measure.judge_lock(edges, F_IN, 1e-9, t_end=edges[-1])
        self.assertTrue(lock.locked)
        self.assertLess(lock.drift, 2.0)
        self.assertAlmostEqual(lock.final, 179.5, delta=0.3)
        settle = measure.settle_time(edges, F_IN, 1e-9, 0.5e-9, edges[-1])
        self.assertAlmostEqual(settle, edges[30] - 0.5e-9, delta=1e-15)

    def test_drift_across_seam(self):
        # 0.5 degrees at mid-window, 3 degrees per 20 ns, passing through 0
        edges = np.arange(225) * T_OUT
        phase = 0.5 - 3.0 * (edges - edges[-1] + 10e-9) / 20e-9
        edges = output_edges(phase % 360.0)
        lock = measure.judge_lock(edges, F_IN, 0.0, t_end=edges[-1])
        self.assertFalse(lock.locked)
        self.assertAlmostEqual(lock.drift, 3.0, delta=0.15)
        self.assertIsNone(measure.settle_time(edges, F_IN, 0.0, 0.0, edges[-1]))

    def test_settle_step_and_hold(self):
        phase = np.concatenate((np.full(100, 30.0), np.full(125, 10.0)))
        edges = output_edges(phase)
        self.assertAlmostEqual(measure.settle_time(edges, F_IN, 0.0, 2e-9, edges[-1]),
                               edges[100] - 2e-9, delta=1e-15)
        phase[120] = 16.0  # one excursion past 5 degrees, before the lock windows, restarts the clock
        edges = output_edges(phase)
        self.assertAlmostEqual(measure.settle_time(edges, F_IN, 0.0, 2e-9, edges[-1]),
                               edges[121] - 2e-9, delta=1e-15)

    def test_period_error(self):
        for ppm, locked in ((150.0, False), (50.0, True), (-150.0, False)):
            edges = np.arange(225) * T_OUT * (1 + ppm * 1e-6)
            lock = measure.judge_lock(edges, F_IN, 0.0, t_end=edges[-1])
            with self.subTest(ppm=ppm):
                self.assertAlmostEqual(lock.period_ppm, ppm, delta=0.5)
                self.assertEqual(lock.locked, locked)

        # over 10 ns the 150 ppm drift stays under 2 degrees, so only the period fails it
        edges = np.arange(225) * T_OUT * (1 + 150e-6)
        lock = measure.judge_lock(edges, F_IN, 0.0, t_end=edges[-1], window_ns=10.0)
        self.assertLess(lock.drift, 2.0)
        self.assertFalse(lock.locked)

    def test_adler_locked(self):
        edges = adler_edges(90e6, 100e6, 100e-9)
        lock = measure.judge_lock(edges, F_IN, 0.0, t_end=edges[-1])
        self.assertTrue(lock.locked)
        self.assertAlmostEqual(lock.final, np.degrees(np.arcsin(0.9)), delta=0.2)

    def test_adler_slip_in_bottleneck(self):
        # 0.1 MHz past the edge the phase dwells near 90 degrees through the last window, which
        # alone reads as locked; the window before it still shows the approach
        edges = adler_edges(100.1e6, 100e6, 100e-9)
        alone = measure.judge_lock(edges, F_IN, 0.0, t_end=65e-9, windows=1)
        self.assertTrue(alone.locked)
        lock = measure.judge_lock(edges, F_IN, 0.0, t_end=65e-9)
        self.assertFalse(lock.locked)
        self.assertGreater(lock.drift, 2.0)
        self.assertIsNone(measure.settle_time(edges, F_IN, 0.0, 0.0, 65e-9))

    def test_too_few_crossings(self):
        edges = np.arange(225) * T_OUT
        with self.assertRaises(MeasureError):
            measure.judge_lock(edges[:3], F_IN, 0.0, t_end=edges[-1])
        with self.assertRaises(MeasureError):
            measure.judge_lock(edges, F_IN, 0.0, t_end=edges[-1], window_ns=1.0)


class PhaseSwingTest(unittest.TestCase):
    def modulated(self, peak, centre=179.0, frequency=37e6, count=300):
        cycles = np.arange(count)
        return output_edges(centre + peak * np.sin(2 * np.pi * frequency * cycles * T_OUT), t_ref=1e-9)

    def test_known_peak_to_peak_across_the_seam(self):
        edges = self.modulated(1.5)
        swing = measure.phase_swing(edges, F_IN, 1e-9, edges[0], edges[-1])
        self.assertAlmostEqual(swing, 3.0, delta=0.05)

    def test_window_excludes_a_larger_swing_outside_it(self):
        early = self.modulated(4.0, count=100)
        late = output_edges(179.0 + 0.5 * np.sin(np.arange(200)), t_ref=1e-9) + 100 * T_OUT
        edges = np.concatenate((early, late))
        self.assertAlmostEqual(measure.phase_swing(edges, F_IN, 1e-9, late[0], late[-1]), 1.0, delta=0.05)
        self.assertAlmostEqual(measure.phase_swing(edges, F_IN, 1e-9, early[0], early[-1]), 8.0, delta=0.1)

    def test_too_few_crossings_fail(self):
        edges = self.modulated(1.0)
        with self.assertRaises(MeasureError):
            measure.phase_swing(edges, F_IN, 1e-9, edges[-1] + 1e-12, edges[-1] + 1e-9)
        with self.assertRaises(MeasureError):
            measure.phase_swing([], F_IN, 1e-9, 0.0, 1e-6)


class CodeWakeTest(unittest.TestCase):
    # 162 output cycles at 4.5 GHz from 0.2 ns, so 72 ns; the code changes at 2 ns
    T_REF = 0.2e-9
    START = 2e-9

    def runs(self, changed_phase, steady_phase=30.0):
        count = 162
        steady = output_edges(np.full(count, steady_phase), self.T_REF)
        changed = output_edges(np.asarray(changed_phase, dtype=float), self.T_REF)
        return changed, steady

    def wake(self, changed, steady, **options):
        return measure.code_wake(changed, steady, F_IN, self.T_REF, self.START, 72e-9, **options)

    def test_known_settle_and_offset(self):
        # far off, then 12 degrees late up to cycle 60, then 3 degrees early
        phase = np.concatenate((np.full(10, 120.0), np.full(50, 42.0), np.full(102, 27.0)))
        changed, steady = self.runs(phase)
        found = self.wake(changed, steady)
        self.assertAlmostEqual(found.settle, changed[60] - self.START, delta=1e-15)
        self.assertTrue(found.within)
        self.assertAlmostEqual(found.offset, -3.0, delta=1e-6)
        self.assertAlmostEqual(found.reference, 30.0, delta=1e-6)

    def test_late_settle_is_not_within(self):
        # within 5 degrees only from cycle 120, 53.5 ns
        phase = np.concatenate((np.full(120, 38.0), np.full(42, 33.0)))
        changed, steady = self.runs(phase)
        found = self.wake(changed, steady)
        self.assertAlmostEqual(found.settle, changed[120] - self.START, delta=1e-15)
        self.assertGreater(found.settle, 50e-9)
        self.assertFalse(found.within)
        self.assertTrue(self.wake(changed, steady, limit=55e-9).within)

    def test_held_off_never_settles(self):
        # the failing case: locked, but 8.4 degrees from the steady run throughout
        changed, steady = self.runs(np.full(162, 38.4))
        found = self.wake(changed, steady)
        self.assertIsNone(found.settle)
        self.assertFalse(found.within)
        self.assertAlmostEqual(found.offset, 8.4, delta=1e-6)

    def test_across_the_seam_and_the_other_state(self):
        # 178 against 2 is 4 degrees, and a lock 180 degrees away is the same state
        changed, steady = self.runs(np.full(162, 2.0), steady_phase=178.0)
        found = self.wake(changed, steady)
        self.assertAlmostEqual(found.offset, 4.0, delta=1e-6)
        self.assertTrue(found.within)
        changed, steady = self.runs(np.full(162, 207.0), steady_phase=30.0)
        self.assertAlmostEqual(self.wake(changed, steady).offset, -3.0, delta=1e-6)

    def test_own_final_phase_is_not_the_reference(self):
        # settle_time passes this run against its own final phase
        changed, steady = self.runs(np.full(162, 38.4))
        self.assertLess(measure.settle_time(changed, F_IN, self.T_REF, self.START, 72e-9), 1e-9)
        self.assertIsNone(self.wake(changed, steady).settle)

    def test_bad_runs_fail(self):
        changed, steady = self.runs(np.full(162, 31.0))
        drifting = output_edges(30.0 + 0.5 * np.arange(162), self.T_REF)
        stopped = changed[changed < 40e-9]
        garbled = changed.copy()
        garbled[80] = np.nan
        cases = {
            "steady run not locked": (changed, drifting),
            "no changed crossings": ([], steady),
            "tank stops after settling": (np.concatenate((stopped, changed[-10:])), steady),
            "NaN crossing": (garbled, steady),
            "crossings out of order": (changed[::-1], steady),
        }
        for name, (first, second) in cases.items():
            with self.subTest(name):
                with self.assertRaises(MeasureError):
                    self.wake(first, second)
        with self.assertRaises(MeasureError):
            measure.code_wake(changed, steady, F_IN, self.T_REF, self.START, 40e-9)
        with self.assertRaises(MeasureError):
            measure.code_wake(changed, steady, float("nan"), self.T_REF, self.START, 72e-9)


class SwingTest(unittest.TestCase):
    def test_sine_pair(self):
        time = np.arange(0, 20e-9, 1e-12)
        wave = np.sin(np.pi * F_IN * time)
        amplitude = np.where(time < 10e-9, 0.15, 0.3)
        swing = measure.swing_mv(time, 0.9 + amplitude * wave, 0.9 - amplitude * wave, 2e-9, 18e-9)
        self.assertAlmostEqual(swing, 600.0, delta=1.0)
        swing = measure.swing_mv(time, 0.9 + amplitude * wave, 0.9 - amplitude * wave, 11e-9, 18e-9)
        self.assertAlmostEqual(swing, 1200.0, delta=1.0)

    def test_least_cycle_in_either_order(self):
        time = np.arange(0, 20e-9, 1e-12)
        wave = np.sin(np.pi * F_IN * time)
        for amplitude in (np.where(time < 10e-9, 0.3, 0.15), np.where(time < 10e-9, 0.15, 0.3)):
            swing = measure.swing_mv(time, 0.9 + amplitude * wave, 0.9 - amplitude * wave, 0.0, 20e-9)
            self.assertAlmostEqual(swing, 600.0, delta=1.0)

    def test_no_whole_cycle(self):
        time = np.arange(0, 20e-9, 1e-12)
        wave = 0.1 * np.sin(np.pi * F_IN * time)
        with self.assertRaises(MeasureError):
            measure.swing_mv(time, wave, -wave, 1e-9, 1.3e-9)


class DividerTest(unittest.TestCase):
    def test_divide_by_32_and_30(self):
        exact = 3e-9 + np.arange(15) * 32 / F_IN
        result = measure.divider_check(exact, F_IN, t_start=12e-9, t_stop=100e-9)
        self.assertTrue(result.ok)
        self.assertAlmostEqual(result.error_pct, 0.0, delta=1e-9)
        self.assertAlmostEqual(result.first_edge, exact[2], delta=1e-18)

        short = 3e-9 + np.arange(16) * 30 / F_IN
        result = measure.divider_check(short, F_IN, t_start=10e-9, t_stop=100e-9)
        self.assertFalse(result.ok)
        self.assertAlmostEqual(result.error_pct, -6.25, delta=1e-9)

    def test_too_few_edges(self):
        edges = 3e-9 + np.arange(4) * 32 / F_IN
        with self.assertRaises(MeasureError):
            measure.divider_check(edges, F_IN, t_start=0.0, t_stop=100e-9, periods=4)


class DividerSettleTest(unittest.TestCase):
    def test_known_start(self):
        period = 32 / 4.5e9
        # a spurious edge at release, a short period, then the right period from 12 ns on
        edges = np.concatenate(([2.2e-9, 9.0e-9], 12e-9 + period * np.arange(10)))
        self.assertAlmostEqual(measure.divider_settle(edges, 4.5e9, 2e-9), 10e-9, delta=1e-15)

    def test_wrong_ratio_never_settles(self):
        edges = 30 / 4.5e9 * np.arange(12)
        self.assertIsNone(measure.divider_settle(edges, 4.5e9, 0.0))
        # the same record is right for an input 30/32 as fast
        self.assertAlmostEqual(measure.divider_settle(edges, 4.5e9 * 32 / 30, -1e-9), 1e-9, delta=1e-15)

    def test_too_few_edges_fails(self):
        with self.assertRaises(MeasureError):
            measure.divider_settle([1e-9], 4.5e9, 0.0)


class SlowSettleTest(unittest.TestCase):
    def test_exponential(self):
        time = np.arange(0, 100e-9, 10e-12)
        rise = np.where(time > 10e-9, 1 - np.exp(-(time - 10e-9) / 2e-9), 0.0)
        expected = 2e-9 * np.log(50)
        self.assertAlmostEqual(measure.settle_to_final(time, 0.6 * rise, 10e-9), expected, delta=1e-11)
        self.assertAlmostEqual(measure.settle_to_final(time, rise, 10e-9, final=1.0), expected, delta=1e-11)

    def test_never_settles(self):
        time = np.arange(0, 100e-9, 10e-12)
        self.assertIsNone(measure.settle_to_final(time, time / 100e-9, 0.0))


class MovingAverageTest(unittest.TestCase):
    def test_ripple_removed_and_level_kept(self):
        time = np.arange(0, 20e-9, 2e-12)
        level = 1e-4 * (1 - np.exp(-time / 2e-9))
        ripple = 1e-5 * np.sin(2 * np.pi * 2.5e9 * time)
        grid, average = measure.moving_average(time, level + ripple, 2e-9)
        self.assertLess(np.ptp(average[grid > 15e-9]), 1e-6)
        self.assertAlmostEqual(average[-1] / 1e-4, 1.0, delta=0.01)
        # the average lags a ramp by half its width, not a whole width
        slope, _ = measure.moving_average(time, time, 2e-9)
        self.assertAlmostEqual(float(slope[-1] - measure.moving_average(time, time, 2e-9)[1][-1]), 1e-9, delta=2e-11)

    def test_short_record_fails(self):
        with self.assertRaises(MeasureError):
            measure.moving_average([0.0, 1e-9], [0.0, 1.0], 2e-9)


class WorstTest(unittest.TestCase):
    def test_both_orders(self):
        swings = [("ss_cold", 380.0), ("tt", 410.0)]
        settles = [("ff_hot", 9e-9), ("tt", 12e-9)]
        for order in (1, -1):
            with self.subTest(order=order):
                self.assertEqual(measure.least(swings[::order]), ("ss_cold", 380.0))
                self.assertEqual(measure.largest(settles[::order]), ("tt", 12e-9))
                stress = dict([("vgs_tail", np.array([0.4, 1.1])),
                               ("vds_core", np.array([0.2, -1.6]))][::order])
                self.assertEqual(measure.largest_stress(stress), ("vds_core", 1.6))

    def test_missing_value(self):
        with self.assertRaises(MeasureError):
            measure.largest([("tt", 1.0), ("ss", None)])


class EdgeSearchTest(unittest.TestCase):
    def setUp(self):
        self.calls = 0

    def window(self, frequency):
        self.calls += 1
        return 4.3 <= frequency <= 4.6

    def test_both_edges(self):
        lower = measure.find_edge(self.window, 4.35, 4.25, steps=8)
        self.assertTrue(lower.unlocked < 4.3 <= lower.locked)
        self.assertLess(lower.locked - lower.unlocked, 0.1 / 2**8 * 1.01)
        self.assertEqual(lower.calls, 8)

        upper = measure.find_edge(self.window, 4.55, 4.65, steps=8)
        self.assertTrue(upper.locked <= 4.6 < upper.unlocked)
        self.assertLess(upper.unlocked - upper.locked, 0.1 / 2**8 * 1.01)
        self.assertEqual(self.calls, 16)

    def test_edge_beyond_outside_end(self):
        # the whole bracket locks, so its outside end is run and the bracket moves out
        edge = measure.find_edge(self.window, 4.45, 4.55, steps=6)
        self.assertTrue(edge.locked <= 4.6 < edge.unlocked)
        self.assertEqual(edge.calls, 6 + 1 + 6)

    def test_edge_inside_inner_end(self):
        # no point of the bracket locks, so its inside end is run and the bracket moves in
        edge = measure.find_edge(self.window, 4.25, 4.15, steps=6)
        self.assertTrue(edge.unlocked < 4.3 <= edge.locked)
        self.assertEqual(edge.calls, 6 + 1 + 6)

    def test_ends_are_simulated(self):
        # an edge just past the outside end: the last locked point is that end, and it was run
        seen = []
        def locks(frequency):
            seen.append(frequency)
            return frequency <= 4.6001
        edge = measure.find_edge(locks, 4.5, 4.6, steps=4)
        self.assertIn(edge.locked, seen)
        self.assertIn(edge.unlocked, seen)
        self.assertTrue(edge.locked <= 4.6001 < edge.unlocked)

    def test_no_edge_fails(self):
        with self.assertRaises(MeasureError):
            measure.find_edge(lambda f: self.window(4.5), 4.45, 4.5, steps=3, moves=2)
        self.assertEqual(self.calls, 3 * (3 + 1))
        with self.assertRaises(MeasureError):
            measure.find_edge(lambda f: False, 4.45, 4.5, steps=3, moves=1)

    def test_same_ends_fail(self):
        with self.assertRaises(ValueError):
            measure.find_edge(self.window, 4.5, 4.5)

    def test_predicate_error_propagates(self):
        def broken(frequency):
            raise RuntimeError("simulation failed")
        with self.assertRaises(RuntimeError):
            measure.find_edge(broken, 4.45, 4.25)


class EdgeNearGuessTest(unittest.TestCase):
    """find_edge_near on a known window in GHz, 1 MHz probes, 2 MHz resolution, 0.45% brackets."""

    LOW, HIGH = 4.3127, 4.6481
    OFFSET, RESOLUTION, REACH = 0.001, 0.002, 0.0045

    def setUp(self):
        self.seen = []

    def window(self, frequency):
        self.seen.append(frequency)
        return self.LOW <= frequency <= self.HIGH

    def search(self, guess, side, locks=None, **options):
        inside = guess * (1 - side * self.REACH)
        outside = guess * (1 + side * self.REACH)
        options.setdefault("runs", 12)
        return measure.find_edge_near(locks or self.window, guess, inside, outside, offset=self.OFFSET,
                                      resolution=self.RESOLUTION, **options)

    def check(self, edge, side):
        true = self.LOW if side < 0 else self.HIGH
        self.assertLessEqual(abs(edge.unlocked - edge.locked), self.RESOLUTION * (1 + 1e-9))
        if side < 0:
            self.assertTrue(edge.unlocked < true <= edge.locked, edge)
        else:
            self.assertTrue(edge.locked <= true < edge.unlocked, edge)
        self.assertIn(edge.locked, self.seen)
        self.assertIn(edge.unlocked, self.seen)
        self.assertEqual(edge.calls, len(self.seen))

    def test_guess_within_a_megahertz(self):
        # 0.4 MHz above the low edge and 0.7 MHz below the high one: two runs each, the probes
        # themselves, the inside one locked
        low = self.search(4.3131, -1)
        self.check(low, -1)
        self.assertEqual(low.calls, 2)
        self.assertAlmostEqual(low.locked, 4.3141, places=9)
        self.assertAlmostEqual(low.unlocked, 4.3121, places=9)
        self.seen = []
        high = self.search(4.6474, 1)
        self.check(high, 1)
        self.assertEqual(high.calls, 2)
        self.assertAlmostEqual(high.locked, 4.6464, places=9)
        self.assertAlmostEqual(high.unlocked, 4.6484, places=9)

    def test_probe_offset_is_one_megahertz(self):
        # an edge 0.9 MHz from the guess: a probe at half the offset misses it and costs more runs,
        # one at twice the offset gives a 4 MHz bracket, and swapped probes fail or move outward
        for guess, side in ((self.LOW + 0.0009, -1), (self.LOW - 0.0009, -1),
                            (self.HIGH - 0.0009, 1), (self.HIGH + 0.0009, 1)):
            self.seen = []
            edge = self.search(guess, side)
            self.check(edge, side)
            self.assertEqual(edge.calls, 2)
            self.assertAlmostEqual(edge.locked, guess - side * 0.001, places=9)
            self.assertAlmostEqual(edge.unlocked, guess + side * 0.001, places=9)
            self.assertAlmostEqual(abs(edge.unlocked - edge.locked), 0.002, places=9)

    def test_guess_a_few_megahertz_off(self):
        # the edge 4.3 MHz outside the low guess, and 4.4 MHz inside the high one, so the search
        # bisects outward and inward of its probes: 2 runs and 4 halvings of a 19 to 20 MHz bracket
        for guess, side in ((self.LOW + 0.0043, -1), (self.LOW - 0.0031, -1),
                            (self.HIGH + 0.0044, 1), (self.HIGH - 0.0057, 1)):
            self.seen = []
            edge = self.search(guess, side)
            self.check(edge, side)
            self.assertLessEqual(edge.calls, 2 + 4 + 1)
            self.assertGreaterEqual(edge.calls, 2 + 4)

    def test_guess_beyond_the_bracket(self):
        # the edges 27 and 22 MHz from the guesses, past the 0.45% brackets, which move
        low = self.search(4.34, -1)
        self.check(low, -1)
        self.assertLess(low.locked, 4.34 * (1 - self.REACH))
        self.assertGreater(low.calls, 2 + 4 + 1)
        self.assertLessEqual(low.calls, 12)
        self.seen = []
        high = self.search(4.67, 1)
        self.check(high, 1)
        self.assertLess(high.locked, 4.67 * (1 - self.REACH))
        self.assertLessEqual(high.unlocked, 4.67 * (1 - self.REACH))
        self.assertGreater(high.calls, 2 + 4 + 1)
        self.assertLessEqual(high.calls, 12)

    def test_run_budget_fails(self):
        # the same edge with too few runs to move the bracket, and a window with no edge at all
        with self.assertRaises(MeasureError):
            self.search(4.34, -1, runs=8)
        with self.assertRaises(MeasureError):
            self.search(4.5, 1, locks=lambda f: True)
        with self.assertRaises(MeasureError):
            self.search(4.5, -1, locks=lambda f: False)

    def test_first_probes_at_once(self):
        batches = []
        def parallel(function, items):
            batches.append(list(items))
            return [function(item) for item in items]
        edge = self.search(self.HIGH + 0.005, 1, parallel=parallel)
        self.check(edge, 1)
        self.assertEqual(len(batches[0]), 2)
        self.assertEqual(sorted(batches[0]), sorted([self.HIGH + 0.004, self.HIGH + 0.006]))
        self.assertTrue(all(len(batch) == 1 for batch in batches[1:]))

    def test_outside_locked_inside_not_fails(self):
        with self.assertRaises(MeasureError):
            self.search(4.5, 1, locks=lambda f: f > 4.5)

    def test_garbled_inputs_fail(self):
        window = self.window
        options = dict(offset=self.OFFSET, resolution=self.RESOLUTION)
        with self.assertRaises(MeasureError):
            measure.find_edge_near(window, 4.6, 4.62, 4.62, **options)
        with self.assertRaises(MeasureError):
            measure.find_edge_near(window, float("nan"), 4.58, 4.62, **options)
        with self.assertRaises(MeasureError):
            measure.find_edge_near(window, float("inf"), 4.58, 4.62, **options)
        with self.assertRaises(MeasureError):
            measure.find_edge_near(window, 4.6, 4.58, float("nan"), **options)
        with self.assertRaises(MeasureError):
            # the guess outside its own bracket
            measure.find_edge_near(window, 4.65, 4.58, 4.62, **options)
        with self.assertRaises(MeasureError):
            # probes twice the resolution apart
            measure.find_edge_near(window, 4.6, 4.58, 4.62, offset=0.002, resolution=0.002)
        self.assertEqual(self.seen, [])

    def test_predicate_error_propagates(self):
        def broken(frequency):
            raise RuntimeError("simulation failed")
        with self.assertRaises(RuntimeError):
            self.search(4.6481, 1, locks=broken)


if __name__ == "__main__":
    unittest.main()
