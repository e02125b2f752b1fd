import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench  # noqa: E402

CODE = 8
# Brackets of 1.25% about the edges measured at tt, from twice the free-running frequency: with
# the coil -5.0% and +4.5%, and shorted, where the window is about half as wide and lies mostly
# above, -1.5% and +3.5%. Four halvings leave about 3.5 MHz an edge, under 3% of the ratio, and
# an edge outside its bracket moves it.
BRACKETS = {1: {-1: (0.043, 0.0555), 1: (0.039, 0.0515)},
            0: {-1: (0.009, 0.0215), 1: (0.029, 0.0415)}}
STEPS = 4


def body(corner):
    # the comparison stays on the core's schematic, with its estimated wiring
    corner.includes = ["ip/ilfd_core.spice"]
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))
    f_free, _ = bench.free_run(corner, densities, os.path.join(corner.folder, "free"), CODE)
    bench.figure("free_ghz", f_free / 1e9)

    def one(peak):
        folder = os.path.join(corner.folder, f"peak{peak}")
        return bench.window(corner, densities, folder, CODE, f_free, BRACKETS[peak], peak=peak, steps=STEPS)

    ranges = {}
    for peak, (low, high) in zip((1, 0), bench.parallel(one, (1, 0))):
        name = "peaking" if peak else "shorted"
        ranges[name] = bench.range_pct(low, high)
        bench.figure(f"low_ghz_{name}", low / 1e9)
        bench.figure(f"high_ghz_{name}", high / 1e9)
        bench.figure(f"range_pct_{name}", ranges[name])
    bench.figure("range_ratio", ranges["peaking"] / ranges["shorted"])


if __name__ == "__main__":
    bench.main(body)
