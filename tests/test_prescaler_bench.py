import importlib.util
import os
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP = 10e-12


def load_prescaler_bench():
    spec = importlib.util.spec_from_file_location("prescaler", os.path.join(ROOT, "benches", "prescaler.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def divided(frequency, low=0.0, high=1.8, tstop=60e-9, start=10e-9):
    """div_clk toggling at frequency / 16 from start, between low and high, with 100 ps edges."""
    time = np.arange(0, tstop, STEP)
    phase = np.clip(time - start, 0, None) * frequency / 16
    square = np.where(phase % 1 < 0.5, 1.0, 0.0)
    ramp = np.convolve(square, np.ones(10) / 10, mode="same")
    return {"time": time, "v(div_clk)": low + (high - low) * ramp}


class Judge(unittest.TestCase):
    def setUp(self):
        self.prescaler = load_prescaler_bench()

    def test_rail_to_rail_at_a_sixteenth(self):
        for frequency in (2.1e9, 2.4e9):
            divides, error, _ = self.prescaler.judge(divided(frequency), frequency, 1.8)
            self.assertTrue(divides)
            self.assertLess(abs(error), 0.5)

    def test_wrong_ratio_fails(self):
        divides, error, _ = self.prescaler.judge(divided(2.1e9 * 16 / 8), 2.1e9, 1.8)
        self.assertFalse(divides)
        self.assertAlmostEqual(error, -50.0, delta=0.5)

    def test_short_of_a_rail_fails(self):
        self.assertFalse(self.prescaler.judge(divided(2.1e9, low=0.3), 2.1e9, 1.8)[0])
        self.assertFalse(self.prescaler.judge(divided(2.1e9, high=1.5), 2.1e9, 1.8)[0])

    def test_stopped_divider_gives_no_pass(self):
        data = divided(2.1e9)
        data["v(div_clk)"] = np.full_like(data["time"], 1.8)
        divides, error, edges = self.prescaler.judge(data, 2.1e9, 1.8)
        self.assertFalse(divides)
        self.assertTrue(np.isnan(error))
        self.assertEqual(edges, 0)


if __name__ == "__main__":
    unittest.main()
