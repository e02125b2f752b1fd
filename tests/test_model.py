import os
import shutil
import subprocess
import tempfile
import unittest

import numpy as np

from halver import bench, measure, model
from support import ROOT, load_bench
CASES = os.path.join(ROOT, "tests", "cases")


def locked_points(center, offset, shape, low, high, delay, sense=1, count=13):
    """Points that the relation gives exactly: (tanks, phases, inputs)."""
    peak = 1 / np.sqrt(1 - shape ** 2)
    q_edge = np.arccos(-shape)
    q = np.linspace(-0.85 * q_edge, 0.85 * q_edge, count)
    g = np.sin(q) / (1 + shape * np.cos(q))
    tanks = center + np.where(g >= 0, high, low) * g
    inputs = 2 * tanks
    phases = offset + q / sense + 2 * np.pi * delay * (inputs - inputs.mean())
    assert peak > 0
    return tanks, phases % (2 * np.pi), inputs


class Relation(unittest.TestCase):
    def fit(self, **known):
        tanks, phases, inputs = locked_points(**known)
        return model.fit_relation(tanks, phases, inputs)

    def test_known_relation(self):
        fit = self.fit(center=2.2e9, offset=1.0, shape=0.5, low=100e6, high=80e6, delay=150e-12)
        self.assertAlmostEqual(fit.center / 2.2e9, 1, delta=1e-6)
        self.assertAlmostEqual(fit.shape, 0.5, delta=1e-3)
        self.assertAlmostEqual(fit.low / 100e6, 1, delta=1e-3)
        self.assertAlmostEqual(fit.high / 80e6, 1, delta=1e-3)
        self.assertAlmostEqual(fit.delay / 150e-12, 1, delta=1e-2)

    def test_sides_not_swapped(self):
        fit = self.fit(center=2.2e9, offset=4.0, shape=0.3, low=70e6, high=110e6, delay=0.0)
        low, high = model.half_windows(fit)
        self.assertAlmostEqual(low / (70e6 / np.sqrt(1 - 0.09)), 1, delta=1e-3)
        self.assertAlmostEqual(high / (110e6 / np.sqrt(1 - 0.09)), 1, delta=1e-3)

    def test_either_sense(self):
        fit = self.fit(center=2.0e9, offset=2.0, shape=0.4, low=90e6, high=90e6, delay=0.0, sense=-1)
        self.assertAlmostEqual(fit.low / 90e6, 1, delta=1e-3)
        self.assertAlmostEqual(fit.shape, 0.4, delta=1e-3)

    def test_half_windows_peak(self):
        # the relation peaks at K / sqrt(1 - m^2); a sine (m = 0) at K
        fit = model.Relation(2e9, 0.0, 0.6, 80e6, 100e6, 0.0, 0.0)
        self.assertEqual(model.half_windows(fit), (100e6, 125e6))
        q = np.linspace(-np.pi, np.pi, 100001)
        self.assertAlmostEqual(model.relation(q, 0.6).max(), 1.25, places=6)

    def test_too_few_points_fail(self):
        tanks, phases, inputs = locked_points(2.2e9, 1.0, 0.5, 100e6, 80e6, 0.0, count=5)
        with self.assertRaises(measure.MeasureError):
            model.fit_relation(tanks, phases, inputs)

    def test_not_finite_fails(self):
        tanks, phases, inputs = locked_points(2.2e9, 1.0, 0.5, 100e6, 80e6, 0.0)
        phases[3] = np.nan
        with self.assertRaises(measure.MeasureError):
            model.fit_relation(tanks, phases, inputs)


class SteppedInput(unittest.TestCase):
    STEPS = [(0.0, 4.0e9), (10e-9, 4.4e9), (20e-9, 4.2e9)]

    def test_phase_is_continuous(self):
        turns = measure.input_phase(self.STEPS, [0.0, 10e-9, 15e-9, 20e-9, 25e-9])
        self.assertTrue(np.allclose(turns, [0, 40, 62, 84, 105]))

    def test_bad_steps_fail(self):
        for steps in ([], [(1e-9, 4e9)], [(0.0, 4e9), (0.0, 4.1e9)], [(0.0, -4e9)]):
            with self.assertRaises(measure.MeasureError):
                measure.input_phase(steps, [0.0])

    def test_tracks_of_a_known_lock(self):
        # a tank locked at half of each step, 30 degrees of p behind on the second step
        t_end = 30e-9
        times = []
        lags = {4.0e9: 0.2, 4.4e9: 0.2 + np.radians(30), 4.2e9: 0.1}
        for (start, frequency), end in zip(self.STEPS, [10e-9, 20e-9, t_end]):
            lag = lags[frequency]
            turns = measure.input_phase(self.STEPS, [start])[0]
            first = np.ceil((turns + lag / (2 * np.pi)) / 2) * 2
            for cycle in np.arange(first, 1e9, 2):
                time = start + (cycle - lag / (2 * np.pi) - turns) / frequency
                if time > end:
                    break
                times.append(time)
        found = measure.step_tracks(np.array(times), self.STEPS, t_end)
        self.assertEqual([track.frequency for track in found], [4.0e9, 4.4e9, 4.2e9])
        for track in found:
            self.assertTrue(np.allclose(track.phases % (2 * np.pi), lags[track.frequency], atol=1e-6))

    def test_slipping_track(self):
        # a tank 20 MHz below half the input turns p back by 2 pi 40 MHz a second
        steps = [(0.0, 4.4e9)]
        times = np.arange(1, 200) / 2.18e9
        track = measure.step_tracks(times, steps, times[-1])[0]
        self.assertAlmostEqual((track.phases[-1] - track.phases[0]) / (times[-1] - times[0]),
                               -2 * np.pi * 40e6, delta=2 * np.pi * 1e3)
        self.assertFalse(measure.converging(track))

    def test_empty_step_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.step_tracks(np.array([1e-9, 2e-9]), self.STEPS, 30e-9)


def read_steps_case(name):
    """Crossings of a parameter run up to the end of one step, from tests/cases: (steps, end, crossings)."""
    values, crossings = {}, []
    with open(os.path.join(CASES, name)) as handle:
        for line in handle:
            tokens = line.split()
            if not tokens or tokens[0].startswith("#"):
                continue
            if len(tokens) == 2:
                values[tokens[0]] = float(tokens[1])
            else:
                crossings.append(float(tokens[0]))
    steps, _ = model.step_plan(values["f_first"])
    step = int(values["step"])
    return steps[:step + 1], values["end"], np.array(crossings)


class RunSteps(unittest.TestCase):
    """Step 7 (+4.6%) of the tt parameter runs of codes 9 and 5, from the lock map bench."""

    def test_converging_step(self):
        # the increments fall from 0.055 to 0.010 rad and the transistors lock there
        steps, end, crossings = read_steps_case("steps_code09_tt.txt")
        track = measure.step_tracks(crossings, steps, end)[-1]
        increments = np.abs(np.diff(track.phases))
        self.assertGreater(increments[:3].mean(), 0.04)
        self.assertLess(increments[-1], 0.012)
        self.assertTrue(measure.converging(track))

    def test_slow_slip(self):
        # p moves less than 0.2 rad over the last half of the step, which passed for held,
        # but the increments stay near 0.04 rad, so the step slips
        steps, end, crossings = read_steps_case("steps_code05_tt.txt")
        track = measure.step_tracks(crossings, steps, end)[-1]
        half = track.phases[track.times > end - 2.5e-9]
        self.assertLess(half.max() - half.min(), 0.2)
        self.assertGreater(np.abs(np.diff(track.phases))[-1], 0.035)
        self.assertFalse(measure.converging(track))

    def test_earlier_steps_converge(self):
        for name in ("steps_code09_tt.txt", "steps_code05_tt.txt"):
            steps, end, crossings = read_steps_case(name)
            tracks = measure.step_tracks(crossings, steps, end)
            self.assertTrue(all(measure.converging(track) for track in tracks[1:-1]), name)


def adler_crossings(steps, t_end, center, offset, shape, low, high, dt=2e-12):
    """Output rising crossings of a tank that obeys the locking relation at once (first-order
    Adler): dp/dt = 2 pi (2 f_tank(p) - f_in), f_tank = center + K g(p - offset)."""
    def tank(phase):
        q = np.angle(np.exp(1j * (phase - offset)))
        g = np.sin(q) / (1 + shape * np.cos(q))
        return center + (high if g >= 0 else low) * g

    starts = [start for start, _ in steps] + [t_end]
    # locked on the first step, on the stable side of the relation
    target = (steps[0][1] / 2 - center) / (high if steps[0][1] / 2 > center else low)
    qs = np.linspace(-2, 2, 40001)
    stable = qs[np.argmin(np.abs(np.sin(qs) / (1 + shape * np.cos(qs)) - target))]
    phase = offset + stable
    times, thetas = [0.0], []
    time = 0.0
    for index, (start, frequency) in enumerate(steps):
        while time < starts[index + 1] - dt / 2:
            rate = lambda value: 2 * np.pi * (2 * tank(value) - frequency)
            k1 = rate(phase)
            k2 = rate(phase + dt / 2 * k1)
            k3 = rate(phase + dt / 2 * k2)
            k4 = rate(phase + dt * k3)
            phase += dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            time += dt
            times.append(time)
            thetas.append(phase)
    times = np.array(times[1:])
    input_turns = measure.input_phase(steps, times)
    output_turns = (np.array(thetas) / (2 * np.pi) + input_turns) / 2
    whole = np.floor(output_turns)
    index = np.flatnonzero(np.diff(whole) > 0)
    fraction = (whole[index + 1] - output_turns[index]) / (output_turns[index + 1] - output_turns[index])
    return times[index] + fraction * dt


class AdlerRecord(unittest.TestCase):
    """A synthetic parameter run of a tank with a known relation, through the model's step fit."""
    CENTER, OFFSET, SHAPE, LOW, HIGH = 2.245e9, 1.3, 0.6, 90e6, 80e6

    @classmethod
    def setUpClass(cls):
        cls.steps, t_end = model.step_plan(4.5e9)
        crossings = adler_crossings(cls.steps, t_end, cls.CENTER, cls.OFFSET, cls.SHAPE, cls.LOW, cls.HIGH)
        cls.tracks = measure.step_tracks(crossings, cls.steps, t_end)
        cls.fit, cls.brackets = model.fit_steps(cls.tracks)
        scale = np.sqrt(1 - cls.SHAPE ** 2)
        cls.edges = {-1: 2 * (cls.CENTER - cls.LOW / scale), 1: 2 * (cls.CENTER + cls.HIGH / scale)}

    def test_brackets_hold_the_edges(self):
        # 4.690 GHz and 4.265 GHz, +4.2% and -5.2% of the first step
        for side, edge in self.edges.items():
            bracket = self.brackets[side]
            self.assertIsNotNone(bracket.outside)
            self.assertLess(min(bracket.inside, bracket.outside), edge)
            self.assertGreater(max(bracket.inside, bracket.outside), edge)
            self.assertLess(abs(bracket.inside - bracket.outside), 0.011 * edge)

    def test_edges_within_a_megahertz(self):
        low, high = model.half_windows(self.fit)
        self.assertAlmostEqual(2 * (self.fit.center + high), self.edges[1], delta=1e6)
        self.assertAlmostEqual(2 * (self.fit.center - low), self.edges[-1], delta=1e6)

    def test_relation_recovered(self):
        # the centre to the plan's 1 MHz edge budget; it came out 0.62 MHz low, pulled by the last
        # low step's settled phase, which the slowing near the edge leaves 0.27 MHz short
        self.assertAlmostEqual(self.fit.center, self.CENTER, delta=1e6)
        self.assertAlmostEqual(self.fit.shape, self.SHAPE, delta=0.05)
        self.assertAlmostEqual(self.fit.high / self.HIGH, 1, delta=0.02)
        self.assertAlmostEqual(self.fit.low / self.LOW, 1, delta=0.02)


# per-cycle increments of p: dying out, and staying near 0.04 rad
HELD = [0.06, 0.04, 0.03, 0.02, 0.01, 0.007, 0.005, 0.003]
SLIP = [0.06, 0.055, 0.05, 0.045, 0.042, 0.04, 0.04, 0.041]


def increment_track(frequency, increments):
    """A step's Track with these increments of p, one a 0.45 ns tank cycle."""
    return measure.Track(frequency, np.arange(len(increments) + 1) * 0.45e-9,
                         np.concatenate(([0.0], np.cumsum(increments))))


class Walk(unittest.TestCase):
    def test_bracket_is_last_held_and_first_slip(self):
        tracks = [increment_track(4.5e9 * (1 + offset), HELD) for offset in (0.01, 0.02, 0.03)]
        tracks += [increment_track(4.5e9 * 1.04, SLIP), increment_track(4.5e9 * 1.05, HELD)]
        found, bracket, slip = model.walk(tracks, range(len(tracks)))
        self.assertEqual(found, [0, 1, 2])
        self.assertEqual(bracket, model.Bracket(4.5e9 * 1.03, 4.5e9 * 1.04))
        self.assertEqual(slip, 3)

    def test_every_step_held(self):
        tracks = [increment_track(4.5e9 * (1 - offset), HELD) for offset in (0.01, 0.02)]
        found, bracket, slip = model.walk(tracks, range(2))
        self.assertEqual((bracket.outside, slip), (None, None))

    def test_bottleneck_is_the_slowest_cycle(self):
        # increments 0.06 down to 0.03 and back up: the slowest cycle is the fourth
        track = increment_track(4.6e9, [0.06, 0.05, 0.04, 0.03, 0.035, 0.05])
        tank, phase = measure.bottleneck(track)
        self.assertAlmostEqual(tank, 1 / 0.45e-9, delta=1)
        self.assertAlmostEqual(phase, 0.15 + 0.03 / 2, places=9)

    def test_first_step_slipping_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.walk([increment_track(4.6e9, SLIP)], range(1))

    def test_clamp_either_side(self):
        fit = model.Relation(2.25e9, 0.0, 0.6, 80e6, 80e6, 0.0, 0.0)
        # the fitted edges, 4.7 and 4.3 GHz, lie outside the high bracket and inside the low one
        brackets = {1: model.Bracket(4.62e9, 4.65e9), -1: model.Bracket(4.35e9, 4.32e9)}
        clamped = model.clamp(fit, brackets)
        low, high = model.half_windows(clamped)
        self.assertAlmostEqual(2 * (clamped.center + high), 4.65e9, delta=1)
        self.assertAlmostEqual(2 * (clamped.center - low), 4.32e9, delta=1)
        # an open bracket only bounds the edge from inside
        open_brackets = {1: model.Bracket(4.62e9, None), -1: model.Bracket(4.35e9, None)}
        clamped = model.clamp(fit, open_brackets)
        self.assertEqual(model.half_windows(clamped), model.half_windows(fit))


class LowWalk(unittest.TestCase):
    def test_plan_reaches_through_the_bracket(self):
        # inside -4.0%, outside -4.6%: five coarse steps to the inside, the inside again, then ten of 2.7 MHz
        bracket = model.Bracket(4.5e9 * 0.96, 4.5e9 * 0.954)
        steps, t_end = model.low_plan(4.5e9, bracket)
        frequencies = [frequency for _, frequency in steps]
        self.assertEqual(frequencies[0], 4.5e9)
        self.assertAlmostEqual(frequencies[5], bracket.inside, delta=1)
        self.assertAlmostEqual(frequencies[6], bracket.inside, delta=1)
        self.assertEqual(len(frequencies), 17)
        self.assertTrue(np.allclose(np.diff(frequencies[6:]), -2.7e6))
        self.assertAlmostEqual(frequencies[-1], bracket.outside, delta=1)
        self.assertEqual(steps[1][0], model.LOCK_START)
        self.assertAlmostEqual(t_end, model.LOCK_START + 16 * model.STEP_TIME, delta=1e-15)

    def test_plan_of_an_open_or_upside_down_bracket_fails(self):
        for bracket in (model.Bracket(4.32e9, None), model.Bracket(4.29e9, 4.32e9), model.Bracket(4.6e9, 4.5e9)):
            with self.assertRaises(measure.MeasureError):
                model.low_plan(4.5e9, bracket)

    def test_bracket_of_the_fine_steps(self):
        frequencies = [4.455e9, 4.41e9, 4.32e9, 4.3173e9, 4.3146e9, 4.3119e9, 4.3092e9]
        tracks = [increment_track(4.5e9, HELD)]
        tracks += [increment_track(frequency, HELD if frequency > 4.313e9 else SLIP) for frequency in frequencies]
        self.assertEqual(model.low_bracket(tracks), model.Bracket(4.3146e9, 4.3119e9))

    def test_still_step_holds(self):
        # increments at the noise floor that do not die out: held by stillness, not by convergence
        track = increment_track(4.3e9, [0.0016, 0.0014, 0.0018, 0.0015, 0.0017, 0.0016, 0.0015, 0.0016])
        self.assertFalse(measure.converging(track))
        self.assertTrue(measure.still(track, 1))
        self.assertTrue(model.fine_holds(track))

    def test_slow_drift_slips(self):
        # p rising 0.006 rad a cycle, 2 MHz at a 2.1 GHz tank, slips; half of it holds
        self.assertFalse(model.fine_holds(increment_track(4.3e9, [0.006] * 8)))
        self.assertTrue(model.fine_holds(increment_track(4.3e9, [0.003] * 8)))

    def test_sense_of_the_slip(self):
        # the same drift falling is a ring swinging back on the low side, and a slip on the high side
        falling = increment_track(4.3e9, [-0.001, -0.003, -0.005, -0.007, -0.008, -0.008, -0.008, -0.008])
        self.assertTrue(measure.still(falling, 1))
        self.assertFalse(measure.still(falling, -1))
        self.assertTrue(model.fine_holds(falling))
        with self.assertRaises(ValueError):
            measure.still(falling, 0)

    def test_still_uses_the_last_cycles(self):
        # the same increments in both orders: small at the end holds, small at the start does not
        rising = [0.001, 0.001, 0.001, 0.002, 0.004, 0.006, 0.008, 0.010]
        self.assertFalse(measure.still(increment_track(4.3e9, rising), 1))
        self.assertTrue(measure.still(increment_track(4.3e9, rising[::-1]), 1))

    def test_every_fine_step_held(self):
        tracks = [increment_track(frequency, HELD) for frequency in (4.5e9, 4.32e9, 4.3173e9, 4.293e9)]
        self.assertEqual(model.low_bracket(tracks), model.Bracket(4.293e9, None))

    def test_first_step_slipping_fails(self):
        tracks = [increment_track(4.5e9, HELD), increment_track(4.455e9, SLIP)]
        with self.assertRaises(measure.MeasureError):
            model.low_bracket(tracks)

    def test_fit_clamps_the_low_edge_into_the_walk(self):
        steps, t_end = model.step_plan(4.5e9)
        record = AdlerRecord
        crossings = adler_crossings(steps, t_end, record.CENTER, record.OFFSET, record.SHAPE, record.LOW, record.HIGH)
        tracks = measure.step_tracks(crossings, steps, t_end)
        # a walk bracket 10 MHz above the relation's own edge, 4.265 GHz
        fit, brackets = model.fit_steps(tracks, model.Bracket(4.2800e9, 4.2773e9))
        low, _ = model.half_windows(fit)
        self.assertAlmostEqual(2 * (fit.center - low), 4.2773e9, delta=1)
        self.assertEqual(brackets[-1], model.Bracket(4.2800e9, 4.2773e9))


class SwingRise(unittest.TestCase):
    def test_known_rise(self):
        time = np.arange(0, 40e-9, 5e-12)
        envelope = np.clip((time - 10e-9) / 10e-9, 0, 1)
        wave = envelope * 0.5 * np.sin(2 * np.pi * 2e9 * time)
        # 2000 mVpp at full envelope, so 900 mVpp at 14.5 ns, 12.5 ns after the start
        rise = measure.swing_rise(time, wave, -wave, 2e-9, 900.0)
        self.assertAlmostEqual(rise, 12.5e-9, delta=0.6e-9)

    def test_never_reached(self):
        time = np.arange(0, 20e-9, 5e-12)
        wave = 0.1 * np.sin(2 * np.pi * 2e9 * time)
        self.assertIsNone(measure.swing_rise(time, wave, -wave, 0.0, 900.0))


class Parsing(unittest.TestCase):
    def test_table(self):
        text = ("window 0 4.7e9 5.1e9 4.9e9 1500.0 2.5e9\nwindow 8 4.1e9 4.5e9 4.3e9 1400.0 2.2e9\n"
                "pick 4.500000e+09 8 2.25e9 1.2e-08\n")
        windows, picks = model.parse_table(text, [4.5e9])
        self.assertEqual(sorted(windows), [0, 8])
        self.assertEqual(windows[8].low, 4.1e9)
        self.assertEqual(picks[4.5e9].code, 8)

    def test_garbled_table_fails(self):
        for text in ("window 0 4.7e9 5.1e9\n", "window 0 4.7e9 nan 4.9e9 1 2\n", "", "pick 4.5e9 8 2.25e9 1e-8\n"):
            with self.assertRaises(measure.MeasureError):
                model.parse_table(text)

    def test_missing_pick_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.parse_table("window 0 4.7e9 5.1e9 4.9e9 1500.0 2.5e9\n", [4.5e9])

    def test_scan_is_code_0_first(self):
        mapped, any_lock = model.parse_scan("map 4.500000e+09 0000000000000011 1\n")
        self.assertEqual(mapped[:3], [1, 1, 0])
        self.assertEqual(any_lock, 1)

    def test_garbled_scan_fails(self):
        for text in ("", "map 4.5e9 00101 1\n", "map 4.5e9 0000000000000011 1\nmap 4.5e9 0000000000000011 1\n"):
            with self.assertRaises(measure.MeasureError):
                model.parse_scan(text)


class CodePins(unittest.TestCase):
    def test_pwl_of_a_bit(self):
        pwl = bench.code_pwl([(0.0, 1), (10e-9, 2), (20e-9, 3)], 0, 1.8)
        self.assertEqual(pwl, "pwl(0.000000e+00 1.8 1.000000e-08 1.8 1.010000e-08 0 2.000000e-08 0 2.010000e-08 1.8)")

    def test_unchanged_bit_is_flat(self):
        self.assertEqual(bench.code_pwl([(0.0, 8), (10e-9, 9)], 3, 1.8), "pwl(0.000000e+00 1.8)")


@unittest.skipUnless(shutil.which("iverilog"), "iverilog is missing")
class ModelEquations(unittest.TestCase):
    """The SystemVerilog model against answers worked by hand."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def table(self, rows, inputs=()):
        path = os.path.join(self.folder, "params.txt")
        with open(path, "w") as handle:
            handle.write("# code center offset shape k_low k_high swing bias build free\n")
            handle.write("".join(row + "\n" for row in rows))
        return model.table(self.folder, path, inputs)

    def test_window_of_a_sine(self):
        # m = 0: edges at 2 (f_c -/+ K), the high side given its own K
        windows, _ = self.table(["3 2.0e9 0 0 100e6 50e6 1000 5e-9 2e-9 2.01e9"])
        self.assertAlmostEqual(windows[3].low / 3.8e9, 1, delta=1e-9)
        self.assertAlmostEqual(windows[3].high / 4.1e9, 1, delta=1e-9)

    def test_window_widens_by_the_shape(self):
        # m = 0.6: the relation peaks at K / 0.8
        windows, _ = self.table(["0 2.0e9 0 0.6 80e6 80e6 1000 5e-9 2e-9 2.0e9"])
        self.assertAlmostEqual(windows[0].low / (2 * (2.0e9 - 100e6)), 1, delta=1e-9)
        self.assertAlmostEqual(windows[0].high / (2 * (2.0e9 + 100e6)), 1, delta=1e-9)

    def test_pulled_like_adler(self):
        # m = 0 outside the window: the tank runs sqrt(delta^2 - K^2) off half the input
        _, picks = self.table(["0 2.0e9 0 0 60e6 60e6 1000 5e-9 2e-9 2.0e9"], [4.2e9, 3.8e9])
        self.assertAlmostEqual((2.1e9 - picks[4.2e9].pulled) / 80e6, 1, delta=2e-3)
        self.assertAlmostEqual((picks[3.8e9].pulled - 1.9e9) / 80e6, 1, delta=2e-3)

    def test_wake_time(self):
        # at the centre: 5 + 2 ns, then ln(18) / (2 * 2 pi * 100 MHz) for the phase
        _, picks = self.table(["0 2.0e9 0 0 100e6 100e6 1000 5e-9 2e-9 2.0e9"], [4.0e9, 4.1e9])
        self.assertAlmostEqual(picks[4.0e9].wake / (7e-9 + np.log(18) / (4 * np.pi * 100e6)), 1, delta=1e-5)
        rate = 4 * np.pi * np.sqrt(100e6 ** 2 - 50e6 ** 2)
        self.assertAlmostEqual(picks[4.1e9].wake / (7e-9 + np.log(18) / rate), 1, delta=1e-5)

    def test_pick_nearest_centre_both_orders(self):
        rows = ["0 2.30e9 0 0 100e6 100e6 1000 5e-9 2e-9 2.3e9", "1 2.20e9 0 0 100e6 100e6 1000 5e-9 2e-9 2.2e9"]
        for ordered in (rows, rows[::-1]):
            _, picks = self.table(ordered, [4.52e9, 4.48e9])
            self.assertEqual(picks[4.52e9].code, 0)
            self.assertEqual(picks[4.48e9].code, 1)

    def test_written_parameters_load(self):
        fit = model.Relation(np.float64(2.0e9), np.float64(1.0), 0.0, 100e6, np.float64(50e6), 1e-10, 1e3)
        code = model.Code(fit, np.float64(1000.0), 5e-9, 2e-9, np.float64(2.01e9), [], {})
        path = os.path.join(self.folder, "written.txt")
        model.write_params(path, {3: code}, "tt")
        windows, _ = model.table(self.folder, path)
        self.assertAlmostEqual(windows[3].high / 4.1e9, 1, delta=1e-9)

    def test_bad_file_fails(self):
        for rows in (["0 2.0e9 0 0 100e6"], ["0 2.0e9 0 1.2 100e6 100e6 1000 5e-9 2e-9 2.0e9"],
                     ["0 2.0e9 0 0 100e6 100e6 1000 5e-9 2e-9 2.0e9"] * 2):
            with self.assertRaises(bench.BenchError):
                self.table(rows)

    def test_missing_file_fails(self):
        with self.assertRaises(bench.BenchError):
            model.table(self.folder, os.path.join(self.folder, "none.txt"))


@unittest.skipUnless(shutil.which("iverilog"), "iverilog is missing")
class ScanAroundModel(unittest.TestCase):
    def test_known_map(self):
        # centres 2.5 GHz falling 1.3% a code, windows 2 x 98 MHz below and 87 MHz above
        path = os.path.join(CASES, "model_bank.txt")
        folder = tempfile.mkdtemp()
        try:
            mapped, any_lock = model.scan(folder, path, 4.5e9, 9)
        finally:
            shutil.rmtree(folder)
        self.assertEqual(mapped, [0] * 5 + [1] * 6 + [0] * 5)
        self.assertEqual(any_lock, 1)


if __name__ == "__main__":
    unittest.main()


class BenchChoices(unittest.TestCase):
    def test_nearest_codes_both_orders(self):
        lock = load_bench("lock")
        frequencies = [2.40e9, 2.30e9, 2.26e9, 2.10e9]
        self.assertEqual(lock.nearest_codes(frequencies, 4.55e9), [2, 1])
        self.assertEqual(lock.nearest_codes(frequencies[::-1], 4.55e9), [1, 2])
        self.assertEqual(lock.nearest_codes(frequencies, 4.78e9, count=1), [0])

    def test_hold_classes(self):
        lockmap = load_bench("lockmap")
        window = model.Window(4.3e9, 4.7e9, 4.5e9, 1000.0, 2.25e9)
        self.assertEqual(lockmap.hold_class(window, 4.5e9), "inside")
        self.assertEqual(lockmap.hold_class(window, 4.31e9), "near")
        self.assertEqual(lockmap.hold_class(window, 4.69e9), "near")
        self.assertEqual(lockmap.hold_class(window, 4.74e9), "near")
        self.assertEqual(lockmap.hold_class(window, 4.8e9), "far")
        self.assertEqual(lockmap.hold_class(window, 4.2e9), "far")
