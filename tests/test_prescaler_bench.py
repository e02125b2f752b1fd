import unittest

import numpy as np

from support import Netlists, load_bench

STEP = 10e-12


def divided(frequency, low=0.0, high=1.8, tstop=60e-9, start=10e-9):
    """div_clk toggling at frequency / 16 from start, between low and high, with 100 ps edges."""
    time = np.arange(0, tstop, STEP)
    phase = np.clip(time - start, 0, None) * frequency / 16
    square = np.where(phase % 1 < 0.5, 1.0, 0.0)
    ramp = np.convolve(square, np.ones(10) / 10, mode="same")
    return {"time": time, "v(div_clk)": low + (high - low) * ramp}


class Judge(unittest.TestCase):
    def setUp(self):
        self.prescaler = load_bench("prescaler")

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


class Blocks(Netlists):
    def setUp(self):
        self.prescaler = load_bench("prescaler")

    def test_drawn_prescaler(self):
        netlist = self.write(".subckt prescaler in_p in_n\nX0 a b c vssa sky130_fd_pr__nfet_01v8 w=2\n"
                             "C0 a vssa 1e-15\n.ends\n")
        self.assertEqual(self.prescaler.includes(netlist),
                         ["ip/bias.spice", "ip/cml2cmos.spice", "benches/logic_load.spice"])
        wires = self.prescaler.schematic_wires(netlist)
        self.assertIn("cwire_bias_pmirror xbias.pmirror 0 20f", wires)
        self.assertIn("cwire_c2c_amp xc2c.amp 0 2f", wires)
        self.assertFalse([wire for wire in wires if wire.startswith("cwire_pre")])

    def test_drawn_converter_behind_the_prescaler_schematic(self):
        netlist = self.write(".subckt cml2cmos in_p in_n out pd ib_c2c vdda vssa\n"
                             "X0 amp in_n cs vssa sky130_fd_pr__nfet_01v8 w=2\nC0 amp vssa 2e-15\n.ends\n")
        self.assertEqual(self.prescaler.includes(netlist),
                         ["ip/bias.spice", "ip/prescaler.spice", "ip/cml_latch.spice", "benches/logic_load.spice"])
        wires = self.prescaler.schematic_wires(netlist)
        self.assertIn("cwire_pre_in_p in_p 0 3f", wires)
        self.assertIn("cwire_pre_ck_n xpre.ck1_n 0 3f", wires)
        self.assertFalse([wire for wire in wires if wire.startswith("cwire_c2c")])


if __name__ == "__main__":
    unittest.main()
