import contextlib
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

from halver import merged
from halver.merged import MergeError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "merge_small.spice")
FEMTO = 1e-15


def devices_of(text):
    """{name: (nodes, model, params)} of the element lines in a netlist's text."""
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "Xx":
            params = dict(token.split("=", 1) for token in tokens if "=" in token)
            plain = [token for token in tokens if "=" not in token]
            found[plain[0]] = (plain[1:-1], plain[-1], params)
    return found


def capacitors_of(text):
    return {line.split()[0]: float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}


class CaseTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        with open(CASE) as handle:
            self.case = handle.read()
        self.text, self.note = merged.netlist(CASE)
        self.devices = devices_of(self.text)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, text):
        path = os.path.join(self.folder, "case.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def changed(self, old, new):
        self.assertIn(old, self.case)
        return self.write(self.case.replace(old, new))


class MergeTest(CaseTest):
    def assert_params(self, name, **expected):
        params = self.devices[name][2]
        for key, value in expected.items():
            self.assertAlmostEqual(float(params[key]), value, places=9, msg=f"{name} {key}")

    def test_fingers_merge(self):
        self.assertEqual(sorted(self.devices), ["X0", "X11", "X3", "X4", "X5", "X6", "X7", "X8", "X9"])
        self.assertEqual(self.devices["X0"][0], ["a", "g", "s", "vss"])
        self.assert_params("X0", w=12, nf=3, l=0.15)

    def test_swapped_finger_sums_its_own_ends(self):
        # X1 is s g a: its ad and pd belong to the merged source
        params = self.devices["X0"][2]
        self.assertAlmostEqual(float(params["ad"]), 1.52, places=9)
        self.assertAlmostEqual(float(params["as"]), 2.42, places=9)
        self.assertAlmostEqual(float(params["pd"]), 12.56, places=9)
        self.assertAlmostEqual(float(params["ps"]), 17.36, places=9)

    def test_source_on_the_body(self):
        # X9 vss h b and X10 b h vss: the merged source is vss
        self.assertEqual(self.devices["X9"][0], ["b", "h", "vss", "vss"])
        self.assert_params("X9", w=4, nf=2, ad=2 + 3, pd=7 + 8, ps=6 + 9)
        self.assertAlmostEqual(float(self.devices["X9"][2]["as"]), 1 + 5, places=9)

    def test_no_merge_across_length_or_nets(self):
        self.assert_params("X3", w=2, l=0.3, nf=1)
        self.assertEqual(self.devices["X4"][0], ["b", "g", "s", "vss"])
        self.assertEqual(self.devices["X5"][0], ["a", "h", "s", "vss"])
        for name in ("X4", "X5"):
            self.assert_params(name, w=4, nf=1, ad=0.56, pd=4.28)

    def test_shorted_dummies_stay(self):
        self.assertEqual(self.devices["X11"][0], ["s", "s", "s", "vss"])
        self.assert_params("X11", w=8, nf=2, ad=1.72, pd=12.86, ps=20)
        self.assertAlmostEqual(float(self.devices["X11"][2]["as"]), 3, places=9)

    def test_dummy_with_the_whole_node(self):
        # X11's source given as the node's whole diffusion: the rest of s is 4.4 um2 and 32.8 um
        path = self.changed("as=3 ps=20", "as=6.56 ps=46.38")
        devices = devices_of(merged.netlist(path)[0])
        params = devices["X11"][2]
        self.assertAlmostEqual(float(params["as"]), 1.0, places=9)
        self.assertAlmostEqual(float(params["ps"]), 5.0, places=9)
        self.assertAlmostEqual(float(params["ad"]), 1.72, places=9)
        self.assertAlmostEqual(float(devices["X0"][2]["as"]), 2.42, places=9)

    def test_gate_capacitor_with_the_whole_node(self):
        # X13 and X14 have drain and source on b and their gates on h. X13's source is given as b's
        # whole diffusion: X4, X9 and X10 hold 5.56 um2 and 19.28 um of it, X14 and X13's drains 1 and 6.
        path = self.changed(".ends", "X13 b h b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=7.56 ps=29.28 w=2 l=0.15\n"
                                     "X14 b h b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0 ps=0 w=2 l=0.15\n.ends")
        text, note = merged.netlist(path)
        params = devices_of(text)["X13"][2]
        self.assertEqual(devices_of(text)["X13"][0], ["b", "h", "b", "vss"])
        for key, value in {"w": 4, "nf": 2, "ad": 1.0, "pd": 6, "as": 1.0, "ps": 4}.items():
            self.assertAlmostEqual(float(params[key]), value, places=9, msg=key)
        self.assertIn("node diffusion taken off the sources of X13", note)

    def test_gate_capacitor_with_its_own_share(self):
        path = self.changed(".ends", "X13 b h b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15\n.ends")
        text, note = merged.netlist(path)
        self.assertAlmostEqual(float(devices_of(text)["X13"][2]["as"]), 0.5, places=9)
        self.assertNotIn("X13", note)

    def test_resistors_and_mims_unchanged(self):
        lines = set(self.text.splitlines())
        for name in ("X6", "X7", "X8"):
            line = next(line for line in self.case.splitlines() if line.startswith(name + " "))
            self.assertIn(line, lines)

    def test_subckt_and_nets_as_written(self):
        self.assertIn(".subckt merge_small a b g h s top bot vss\n", self.text)
        self.assertTrue(self.text.endswith(".ends merge_small\n"))
        nets = {node for nodes, _, _ in devices_of(self.case).values() for node in nodes}
        self.assertEqual({node for nodes, _, _ in self.devices.values() for node in nodes}, nets)

    def test_capacitance_kept(self):
        text, _ = merged.netlist(CASE, keep_mim=True)
        self.assertAlmostEqual(sum(capacitors_of(text).values()) / FEMTO, 18.0, places=6)
        self.assertAlmostEqual(capacitors_of(text)["Cw0"] / FEMTO, 10.0, places=6)
        self.assertAlmostEqual(capacitors_of(text)["Cw3"] / FEMTO, 0.75, places=6)

    def test_mim_correction_on_known_area(self):
        # 10 x 10 um at 84.03 aF/um2
        self.assertAlmostEqual(merged.MET4_OVER_MET3, 84.03e-18, places=25)
        found = capacitors_of(self.text)
        self.assertAlmostEqual(found["Cw0"] / FEMTO, 10.0 - 8.403, places=6)
        self.assertAlmostEqual(sum(found.values()) / FEMTO, 18.0 - 8.403, places=6)
        for name in ("Cw1", "Cw2", "Cw3"):
            self.assertEqual(found[name], capacitors_of(merged.netlist(CASE, keep_mim=True)[0])[name])

    def test_copies_of_one_finger(self):
        devices = devices_of(merged.netlist(CASE, copies=True)[0])
        self.assertEqual(devices["X0"][0], ["a", "g", "s", "vss"])
        params = {key: float(value) for key, value in devices["X0"][2].items()}
        expected = {"w": 4, "nf": 1, "m": 3, "mult": 3, "ad": 1.52 / 3, "as": 2.42 / 3, "pd": 12.56 / 3, "ps": 17.36 / 3, "l": 0.15}
        for key, value in expected.items():
            self.assertAlmostEqual(params[key], value, places=5, msg=key)
        self.assertNotIn("m", devices["X3"][2])
        self.assertEqual(devices["X3"][2]["nf"], "1")

    def test_output_reads_back(self):
        out = os.path.join(self.folder, "out.spice")
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(merged.main([CASE, out]), 0)
        self.assertIn("13 devices to 9", printed.getvalue())
        again, _ = merged.netlist(out, keep_mim=True)
        self.assertEqual(devices_of(again), self.devices)
        self.assertEqual(capacitors_of(again), capacitors_of(self.text))


class FailureTest(CaseTest):
    def assert_fails(self, path, words, keep_mim=False):
        with self.assertRaises(MergeError) as caught:
            merged.netlist(path, keep_mim)
        self.assertIn(words, str(caught.exception))

    def test_unequal_finger_widths(self):
        path = self.changed("ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15\nX3", "ad=0.56 pd=4.28 as=0.56 ps=4.28 w=3 l=0.15\nX3")
        self.assert_fails(path, "unequal widths")

    def test_missing_mim_capacitor(self):
        path = self.changed("Cw0 bot top 10e-15\n", "")
        self.assert_fails(path, "no capacitor between its plates top and bot")
        merged.netlist(path, keep_mim=True)

    def test_mim_capacitor_below_its_term(self):
        self.assert_fails(self.changed("Cw0 bot top 10e-15", "Cw0 bot top 8e-15"), "less than the MIM term")

    def test_under_half_kept(self):
        self.assert_fails(self.changed("Cw1 a vss 6e-15", "Cw1 a vss 1e-15"), "under half")

    def test_garbled_lines(self):
        for old, new, words in [("X2 a g s vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15", "X2 a g", "cannot read"),
                                ("X3 a g s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.3",
                                 "X3 a g s sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.3", "needs d g s b"),
                                ("X4 b g s vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15",
                                 "X4 b g s vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 ps=4.28 w=4 l=0.15", "needs w, ad, as, pd and ps"),
                                ("Cw2 a s 1.25e-15", "Cw2 a s", "two nodes and a value"),
                                ("Cw3 s vss 0.75f", "Cw3 s vss 0.75q", "not a number"),
                                ("X6 top bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X6 top bot sky130_fd_pr__cap_mim_m3_1 l=10u w=10u", "plain size"),
                                ("Cw1 a vss 6e-15", "Q1 a vss g qmodel", "unexpected line"),
                                (".ends merge_small\n", "", "no complete subcircuit")]:
            with self.subTest(new=new):
                self.assert_fails(self.changed(old, new), words)

    def test_command_fails_loudly(self):
        out = os.path.join(self.folder, "out.spice")
        for source in (os.path.join(self.folder, "missing.spice"), self.changed("Cw2 a s 1.25e-15", "Cw2 a s")):
            done = subprocess.run([sys.executable, "-m", "halver.merged", source, out], cwd=ROOT, capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("halver.merged:", done.stderr)
            self.assertFalse(os.path.exists(out))


if __name__ == "__main__":
    unittest.main()
