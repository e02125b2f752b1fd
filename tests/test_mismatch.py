import importlib.util
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_mismatch_bench():
    spec = importlib.util.spec_from_file_location("mismatch", os.path.join(ROOT, "benches", "mismatch.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tank(code, f_code0=2.6e9, f_code15=1.9e9):
    """Free-running frequency of a bank whose capacitance is linear in code."""
    inverse_square = f_code0 ** -2 + (f_code15 ** -2 - f_code0 ** -2) * code / 15
    return inverse_square ** -0.5


class CodeFit(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.code_for = staticmethod(load_mismatch_bench().code_for)

    def test_known_answer(self):
        free = {0: tank(0), 15: tank(15)}
        for code in (1, 7, 12):
            self.assertEqual(self.code_for(free, 2 * tank(code)), code)
        self.assertEqual(self.code_for(free, 2 * tank(6.4)), 6)
        self.assertEqual(self.code_for(free, 2 * tank(6.6)), 7)

    def test_both_orders(self):
        f_in = 2 * tank(9)
        self.assertEqual(self.code_for({0: tank(0), 15: tank(15)}, f_in), 9)
        self.assertEqual(self.code_for({15: tank(15), 0: tank(0)}, f_in), 9)

    def test_clipped_to_the_bank(self):
        free = {0: tank(0), 15: tank(15)}
        self.assertEqual(self.code_for(free, 2 * tank(-3)), 0)
        self.assertEqual(self.code_for(free, 2 * tank(19)), 15)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            self.code_for({0: 2.2e9, 15: 2.2e9}, 4.5e9)
        with self.assertRaises(ValueError):
            self.code_for({0: 2.6e9, 15: 0.0}, 4.5e9)
        with self.assertRaises(ValueError):
            self.code_for({0: 2.6e9}, 4.5e9)


if __name__ == "__main__":
    unittest.main()
