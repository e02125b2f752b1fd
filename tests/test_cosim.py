import importlib.util
import os
import tempfile
import unittest

from halver import bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_cosim_bench():
    spec = importlib.util.spec_from_file_location("cosim", os.path.join(ROOT, "benches", "cosim.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PERIOD_FS = 7_111_111


def vcd_text(bits, valid_cycles=16):
    """A reference clock and a map shifted out as the sequencer does, in eprvcd's form."""
    lines = ["$timescale 1 fs $end", "$var wire 1 ! ref_clk $end", "$var wire 1 ) map_out $end",
             "$var wire 1 * map_valid $end", "$enddefinitions $end", "$dumpvars", "0!", "0)", "0*", "$end"]
    delay = 50_000
    for cycle in range(24):
        edge = (cycle + 1) * PERIOD_FS
        lines += [f"#{edge}", "1!"]
        index = cycle - 2  # the map starts at the third edge
        if 0 <= index <= valid_cycles:
            lines.append(f"#{edge + delay}")
            lines.append("1*" if index < valid_cycles else "0*")
            lines.append(f"{bits[index] if index < valid_cycles else 0})")
        lines += [f"#{edge + PERIOD_FS // 2}", "0!"]
    return "\n".join(lines) + "\n"


class Map(unittest.TestCase):
    def setUp(self):
        self.cosim = load_cosim_bench()

    def changes(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "logic.vcd")
            with open(path, "w") as handle:
                handle.write(text)
            return self.cosim.read_vcd(path)

    def test_map_comes_out_code_0_first(self):
        bits = [0] * 16
        bits[5] = bits[6] = 1
        self.assertEqual(self.cosim.shifted_map(self.changes(vcd_text(bits))), bits)

    def test_short_valid_fails(self):
        with self.assertRaises(bench.BenchError):
            self.cosim.shifted_map(self.changes(vcd_text([1] * 16, valid_cycles=15)))

    def test_no_valid_fails(self):
        with self.assertRaises(bench.BenchError):
            self.cosim.shifted_map(self.changes(vcd_text([1] * 16, valid_cycles=-1)))


if __name__ == "__main__":
    unittest.main()
