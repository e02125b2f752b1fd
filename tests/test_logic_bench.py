import importlib.util
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load_logic_bench()


class FigureLine(unittest.TestCase):
    def test_count_is_read(self):
        text = "pass: one\nmiss: two\nfailures = 3\n- Verilator: $finish\n"
        self.assertEqual(logic.figure_value(text, "failures"), 3)

    def test_missing_line_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.figure_value("pass: one\n- Verilator: $finish\n", "failures")

    def test_garbled_line_fails(self):
        for line in ("failures = ", "failures = x", "failures = -1", "failures = 2.5", "failures: 0"):
            with self.subTest(line=line), self.assertRaises(logic.BenchError):
                logic.figure_value(line + "\n", "failures")

    def test_second_line_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.figure_value("unknown_outputs = 0\nunknown_outputs = 0\n", "unknown_outputs")


if __name__ == "__main__":
    unittest.main()
