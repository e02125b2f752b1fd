import os
import tempfile
import unittest
from unittest import mock

import numpy as np

from halver import bench, measure
from support import ROOT, Netlists, load_bench


def load_lock_bench():
    return load_bench("lock")


def tank(frequency, amplitude, tstop=40e-9, step=2e-12):
    time = np.arange(0, tstop, step)
    wave = amplitude / 2 * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "v(out_p)": 1.8 + wave, "v(out_n)": 1.8 - wave}


class FreeRunning(unittest.TestCase):
    def test_known_frequency(self):
        frequency = bench.free_frequency(tank(2.2e9, 0.8), 40e-9)
        self.assertAlmostEqual(frequency / 2.2e9, 1.0, delta=1e-4)

    def test_half_and_double_are_not_confused(self):
        self.assertAlmostEqual(bench.free_frequency(tank(1.1e9, 0.8), 40e-9) / 1.1e9, 1.0, delta=1e-4)

    def test_no_oscillation_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.free_frequency(tank(2.2e9, 0.02), 40e-9)

    def test_too_short_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.free_frequency(tank(2.2e9, 0.8, tstop=1e-9), 1e-9)


class SteppedFreeRun(unittest.TestCase):
    def test_both_ends(self):
        # code 0 at 2.384 GHz and 400 mV a side, then code 15 at 1.846 GHz and 300 mV after the
        # switch, phase continuous, with 1.7 mA and then 1.6 mA in the coil
        time = np.arange(0, bench.ENDS_TSTOP, 2e-12)
        switch = bench.ENDS_SWITCH
        before = time < switch
        phase = np.where(before, 2.384e9 * time, 2.384e9 * switch + 1.846e9 * (time - switch))
        wave = np.where(before, 0.4, 0.3) * np.sin(2 * np.pi * phase)
        data = {"time": time, "v(out_p)": 1.8 + wave, "v(out_n)": 1.8 - wave,
                bench.COIL_CURRENT: np.where(before, -1.7e-3, -1.6e-3)}
        with mock.patch.object(bench, "lock_run", return_value=data) as run:
            found = bench.free_ends(type("Corner", (), {"folder": "free"})(), {}, seed=100)
        self.assertEqual(run.call_args.kwargs["code_steps"], [(0.0, 0), (switch, 15)])
        self.assertAlmostEqual(found[0][0] / 2.384e9, 1.0, delta=1e-5)
        self.assertAlmostEqual(found[15][0] / 1.846e9, 1.0, delta=1e-5)
        self.assertAlmostEqual(found[0][1], 1600, delta=2)
        self.assertAlmostEqual(found[15][1], 1200, delta=2)
        self.assertAlmostEqual(found[0][2], 1.7e-3, delta=1e-6)
        self.assertAlmostEqual(found[15][2], 1.6e-3, delta=1e-6)

    def test_a_stopped_end_fails(self):
        time = np.arange(0, bench.ENDS_TSTOP, 2e-12)
        wave = np.where(time < bench.ENDS_SWITCH, 0.4 * np.sin(2 * np.pi * 2.384e9 * time), 0.0)
        data = {"time": time, "v(out_p)": 1.8 + wave, "v(out_n)": 1.8 - wave,
                bench.COIL_CURRENT: np.full_like(time, -1.7e-3)}
        with mock.patch.object(bench, "lock_run", return_value=data):
            with self.assertRaises(measure.MeasureError):
                bench.free_ends(type("Corner", (), {"folder": "free"})(), {}, seed=100)


class CodeWake(unittest.TestCase):
    F_IN = 4.8e9

    def tank_at(self, phase):
        # the input's sine starts at time zero, so phase(t) is the tank's phase against it
        time = np.arange(0, 72e-9, 2e-12)
        wave = 0.3 * np.sin(np.pi * self.F_IN * time - np.radians(phase(time)))
        return {"time": time, "v(out_p)": 1.8 + wave, "v(out_n)": 1.8 - wave}

    def fake_run(self, corner, densities, folder, **options):
        if options["code_steps"]:
            # 9 degrees off until 30 ns, then 2 degrees early
            return self.tank_at(lambda time: np.where(time < 30e-9, 49.0, 38.0))
        return self.tank_at(lambda time: np.full_like(time, 40.0))

    def test_same_input_and_seed(self):
        with mock.patch.object(bench, "lock_run", side_effect=self.fake_run) as run:
            found, changed, steady = bench.code_wake(type("Corner", (), {})(), {}, "wake", f_in=self.F_IN,
                                                     code_before=15, code=0, tstop=72e-9, seed=19)
        calls = {call.args[2]: call.kwargs for call in run.call_args_list}
        self.assertEqual(sorted(calls), ["wake/changed", "wake/steady"])
        self.assertEqual(calls["wake/changed"]["code_steps"], [(0.0, 15), (bench.PD_RELEASE, 0)])
        self.assertIsNone(calls["wake/steady"]["code_steps"])
        for key in ("f_in", "seed", "tstop", "code"):
            self.assertEqual(calls["wake/changed"][key], calls["wake/steady"][key])
        self.assertAlmostEqual(found.reference, 40.0, delta=0.05)
        self.assertAlmostEqual(found.offset, -2.0, delta=0.05)
        # the first crossing at 38 degrees comes within one output period of 30 ns
        self.assertAlmostEqual(found.settle + bench.PD_RELEASE, 30e-9, delta=2 / self.F_IN)
        self.assertTrue(found.within)


class CodeWakeBench(unittest.TestCase):
    def run_body(self, found):
        codewake = load_bench("codewake")
        time = np.arange(0, codewake.TSTOP, 1e-9)
        data = {"time": time, **{vector: np.full_like(time, 0.5) for vector in codewake.BANK}}
        corner = type("Corner", (), {"netlist": os.path.join(ROOT, "ip", "ilfd_support.spice"), "folder": "wake",
                                     "seed": 1})()
        with mock.patch.object(bench, "noise_densities", return_value={}), \
                mock.patch.object(codewake.model, "free_ends", return_value={}), \
                mock.patch.object(codewake.model, "tuning_line", return_value=[2.4e9] * 16), \
                mock.patch.object(bench, "code_wake", return_value=(found, data, data)), \
                mock.patch("builtins.print") as printed:
            codewake.body(corner)
        self.assertEqual(corner.includes, [path for name, path in bench.BLOCK_FILES.items() if name != "ilfd_support"])
        return [call.args[0] for call in printed.call_args_list]

    def test_unsettled_phase_fails_the_row(self):
        lines = self.run_body(measure.CodeWake(None, False, 8.0, 40.0))
        self.assertIn("settle_ns = 70", lines)
        self.assertTrue(any(line.startswith("note: the phase never stays") for line in lines))

    def test_settled_phase(self):
        lines = self.run_body(measure.CodeWake(25.5e-9, True, 2.0, 40.0))
        self.assertIn("settle_ns = 25.5", lines)


class CodePick(unittest.TestCase):
    def test_nearest_half_input(self):
        frequencies = [2.55e9, 2.40e9, 2.26e9, 2.12e9]
        self.assertEqual(bench.pick_code(frequencies, 4.5e9), 2)
        self.assertEqual(bench.pick_code(frequencies, 4.2e9), 3)

    def test_order_of_codes_matters_only_by_index(self):
        self.assertEqual(bench.pick_code([2.0e9, 2.3e9], 4.5e9), 1)
        self.assertEqual(bench.pick_code([2.3e9, 2.0e9], 4.5e9), 0)

    def test_bits(self):
        self.assertEqual(bench.code_bits(8), [0, 0, 0, 1])
        self.assertEqual(bench.code_bits(1), [1, 0, 0, 0])
        with self.assertRaises(ValueError):
            bench.code_bits(16)


class NoiseSizing(unittest.TestCase):
    def test_density_of_samples(self):
        # White samples every NOISE_STEP have a one-sided density of 2 sigma^2 dt.
        density = 1e-11
        sigma = bench.noise_sigma(density)
        self.assertAlmostEqual(2 * sigma ** 2 * bench.NOISE_STEP / density ** 2, 1.0, places=9)

    def test_noise_stops(self):
        long = bench.noise_pwl(np.random.default_rng(3), 1e-6, 100e-9)
        short = bench.noise_pwl(np.random.default_rng(3), 1e-6, 40e-9)
        values = [float(token) for token in long[4:-1].split()]
        times, currents = values[0::2], values[1::2]
        self.assertAlmostEqual(times[-2], bench.NOISE_END, delta=1e-15)
        self.assertAlmostEqual(times[-1], bench.NOISE_END + bench.NOISE_STEP, delta=1e-15)
        self.assertEqual(currents[-1], 0.0)
        self.assertTrue(np.all(np.diff(times) > 0))
        # the same seed gives the same noise, whatever the run's length
        self.assertEqual(long, short)

    def test_seeded(self):
        first = bench.noise_pwl(np.random.default_rng(3), 1e-6, 1e-10)
        again = bench.noise_pwl(np.random.default_rng(3), 1e-6, 1e-10)
        other = bench.noise_pwl(np.random.default_rng(4), 1e-6, 1e-10)
        self.assertEqual(first, again)
        self.assertNotEqual(first, other)


class Tuning(unittest.TestCase):
    def line(self, codes):
        # 1/f^2 = 1/(2.6 GHz)^2 + 0.05 (1/(2.6 GHz)^2) code
        unit = 2.6e9 ** -2
        return [(unit * (1 + 0.05 * code)) ** -0.5 for code in codes]

    def test_known_line(self):
        fitted = bench.fit_tuning([0, 15], self.line([0, 15]))
        np.testing.assert_allclose(fitted, self.line(range(16)), rtol=1e-12)
        self.assertEqual(bench.pick_code(fitted, 2 * self.line([9])[0]), 9)
        self.assertEqual(bench.pick_code(fitted, 2 * self.line([6.4])[0]), 6)
        self.assertEqual(bench.pick_code(fitted, 2 * self.line([6.6])[0]), 7)

    def test_beyond_the_bank(self):
        fitted = bench.fit_tuning([0, 15], self.line([0, 15]))
        self.assertEqual(bench.pick_code(fitted, 2 * self.line([-3])[0]), 0)
        self.assertEqual(bench.pick_code(fitted, 2 * self.line([19])[0]), 15)

    def test_order_of_points(self):
        forward = bench.fit_tuning([0, 8, 15], self.line([0, 8, 15]))
        backward = bench.fit_tuning([15, 8, 0], self.line([15, 8, 0]))
        np.testing.assert_allclose(forward, backward, rtol=1e-12)
        self.assertGreater(forward[0], forward[15])

    def test_bad_points_fail(self):
        for codes, frequencies in (([0], [2.6e9]), ([0, 0], [2.6e9, 2.5e9]), ([0, 15], [2.6e9]),
                                   ([0, 15], [2.6e9, float("nan")]), ([0, 15], [2.0e9, 2.6e9]),
                                   ([0, 15], [2.6e9, -2.0e9])):
            with self.subTest(codes=codes, frequencies=frequencies):
                with self.assertRaises(measure.MeasureError):
                    bench.fit_tuning(codes, frequencies)


class Windows(unittest.TestCase):
    def test_range(self):
        self.assertAlmostEqual(bench.range_pct(4.3e9, 4.6e9), 100 * 0.3 / 4.45, places=9)
        self.assertLess(bench.range_pct(4.6e9, 4.3e9), 0)


class Stress(unittest.TestCase):
    def setUp(self):
        self.lock = load_lock_bench()
        self.probes = self.lock.Probes(os.path.join(ROOT, "ip", "ilfd_core.spice"))
        time = np.linspace(0, 10e-9, 101)
        self.data = {"time": time}
        for name in self.probes.nodes:
            self.data[name] = np.full_like(time, 1.0)

    def test_gate_drain_sign(self):
        # the off pair device: gate low, drain high
        self.data["v(out_n)"][50] = 0.2
        self.data["v(out_p)"][50] = 2.3
        name, value = self.lock.stress(self.data, 0.0, self.probes.stressed)
        self.assertAlmostEqual(value, 2.1)
        self.assertIn(name, ("pair_p.vgd", "pair_n.vgd"))

    def test_only_after_release(self):
        self.data["v(xdut.inj_d)"][10] = 3.0
        self.data["v(xdut.inj_d)"][60] = 2.0
        name, value = self.lock.stress(self.data, 5e-9, self.probes.stressed)
        self.assertEqual(name, "m_inj.vds")
        self.assertAlmostEqual(value, 2.0)

    def test_stage1_clock_pair(self):
        self.data["v(xdut.xpre.xl1m.track)"][70] = 2.9
        name, value = self.lock.stress(self.data, 0.0, self.probes.stressed)
        self.assertEqual(name, "clock_xl1m_1.vds")
        self.assertAlmostEqual(value, 1.9)


class CoreNetlist(Netlists):
    def test_schematic_and_extracted(self):
        schematic = ".subckt ilfd_core out_p out_n vssa\nXMp out_p out_n cs vssa sky130_fd_pr__nfet_01v8 w=4\n.ends\n"
        extracted = schematic.replace(".ends", "Cw1 out_p vssa 4.1e-14\n.ends")
        elsewhere = schematic + ".subckt bias pd\nCwire pd 0 5f\n.ends\n"
        self.assertFalse(bench.extracted_core(self.write(schematic)))
        self.assertTrue(bench.extracted_core(self.write(extracted)))
        self.assertFalse(bench.extracted_core(self.write(elsewhere)))

    def test_support_and_missing_blocks(self):
        support = ".subckt ilfd_support pd inj_g vssa\nXRinj vbias_inj inj_g vssa res w=0.35 l=3.3\n"
        netlist = self.write(support + "Cw1 inj_g vssa 2.1e-15\n.ends\n.subckt coils out_p\n.ends\n")
        self.assertTrue(bench.extracted(netlist, "ilfd_support"))
        self.assertFalse(bench.extracted(self.write(support + ".ends\n"), "ilfd_support"))
        self.assertEqual(bench.missing_blocks(netlist), ["ip/bias.spice", "ip/inbuf.spice", "ip/ilfd_core.spice",
                                                         "ip/prescaler.spice", "ip/cml_latch.spice",
                                                         "ip/cml2cmos.spice"])

    def test_buffer_wires_only_on_its_schematic(self):
        class Corner:
            vdd = 1.8
            header = "header.spice"
            includes = []

        schematic = ".subckt inbuf in_p in_n out_p vssa\nXCin_p in_p g_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends\n"
        Corner.netlist = self.write(schematic)
        lines = bench.dut_lines(Corner, f_in=4.8e9, code=3)
        for wire in bench.INBUF_WIRES:
            self.assertIn(wire, lines)
        Corner.netlist = self.write(schematic.replace(".ends", "C3 out_p vssa 9.3e-15\n.ends"))
        lines = bench.dut_lines(Corner, f_in=4.8e9, code=3)
        self.assertFalse([line for line in lines if line.startswith("cwire_inbuf")])

    def test_device_probe(self):
        netlist = self.write(".subckt ilfd_core inj_d inj_g vssa\n"
                             "X4 vssa inj_g inj_d vssa sky130_fd_pr__nfet_01v8 w=4\n"
                             "X33 inj_d inj_g vssa vssa sky130_fd_pr__nfet_01v8 w=4\n.ends\n")
        self.assertEqual(bench.device_probe(netlist, "ilfd_core", "inj_d", "inj_g", "vdsat"),
                         "@m.xdut.xcore.x33.msky130_fd_pr__nfet_01v8[vdsat]")
        with self.assertRaises(bench.BenchError):
            bench.device_probe(netlist, "ilfd_core", "inj_g", "inj_d", "vdsat")


class Environment(unittest.TestCase):
    def test_missing_corner_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.Corner({"SIGNOFF_HEADER": "h"})


if __name__ == "__main__":
    unittest.main()


class PinRanges(unittest.TestCase):
    class Corner:
        vdd = 1.8
        header = "header.spice"
        netlist = os.path.join(ROOT, "ip", "ilfd_core.spice")
        includes = []

    def lines(self, **pins):
        return bench.dut_lines(self.Corner, f_in=4.8e9, code=3, **pins)

    def test_input_swing_is_split_between_the_sides(self):
        sources = [line for line in self.lines(vppd=1.2) if line.startswith("vclk_")]
        self.assertEqual(sources, ["vclk_p src_p 0 sin(0.9 0.3 4.800000e+09 0 0 0)",
                                   "vclk_n src_n 0 sin(0.9 0.3 4.800000e+09 0 0 180)"])

    def test_largest_load_adds_a_wire_beyond_the_lane(self):
        lines = self.lines(load=100e-15)
        self.assertIn("cwire_lane_p out_p 0 69.00f", lines)
        self.assertIn("cwire_lane_n out_n 0 69.00f", lines)
        self.assertFalse([line for line in self.lines() if line.startswith("cwire_lane")])

    def test_schematic_blocks_get_their_wire_estimates(self):
        lines = self.lines()
        for wire in bench.SUPPORT_WIRES + bench.BIAS_WIRES + bench.CONVERTER_WIRES:
            self.assertIn(wire, lines)

    def test_extracted_bias_keeps_its_own_wiring(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
        handle.write(".subckt bias pd vdda vssa\nX0 pref pref vdda vdda sky130_fd_pr__pfet_01v8 w=2.4\n"
                     "C0 pref vssa 3.3e-14\n.ends\n")
        handle.close()
        self.addCleanup(os.remove, handle.name)

        class Drawn(self.Corner):
            netlist = handle.name
        lines = bench.dut_lines(Drawn, f_in=4.8e9, code=3)
        self.assertFalse([line for line in lines if line.startswith("cwire_bias")])
        self.assertIn(bench.SUPPORT_WIRES[0], lines)

    def test_ripple_rides_on_the_supply(self):
        self.assertIn("vdd vdda 0 sin(1.8 1.0000e-02 2.000000e+08)", self.lines(ripple=(0.01, 2e8)))
        self.assertIn("vdd vdda 0 1.8", self.lines())

    def test_outside_the_pin_ranges_fails(self):
        for pins in ({"vppd": 0.4}, {"vppd": 1.3}, {"load": 20e-15}):
            with self.assertRaises(ValueError):
                self.lines(**pins)

    def test_schematic_prescaler_gets_its_wire_estimate(self):
        lines = self.lines()
        self.assertIn("cwire_pre_ck_p xdut.xpre.ck1_p 0 3f", lines)
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
            handle.write(".subckt prescaler in_p in_n\nXM1 a in_p b vssa nfet w=1\nC1 in_p vssa 3.1e-15\n.ends\n")
        self.addCleanup(os.remove, handle.name)
        corner = type("Extracted", (self.Corner,), {"netlist": handle.name})
        extracted = bench.dut_lines(corner, f_in=4.8e9, code=3)
        self.assertFalse([line for line in extracted if line.startswith("cwire_pre_")])
