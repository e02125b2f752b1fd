import importlib.util
import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_bench(name):
    """A command bench from benches/ as a module."""
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Netlists(unittest.TestCase):
    def write(self, text):
        """A temporary netlist file holding text, removed after the test."""
        handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name
