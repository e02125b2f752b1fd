import importlib.util
import os
import shutil
import struct
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n":
        raise AssertionError(f"{path} is not a PNG")
    return struct.unpack(">II", head[16:24])


class WakePlot(unittest.TestCase):
    def test_known_wave(self):
        # a 2.25 GHz tank that builds up after 2 ns and pulls in 1 rad of phase
        plots = load_plots()
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "wake.png")
        plots.wake(os.path.join(ROOT, "tests", "cases", "wake_wave.txt"), path)
        self.assertEqual(png_size(path), (500, 400))
        self.assertGreater(os.path.getsize(path), 10000)


if __name__ == "__main__":
    unittest.main()
