import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench  # noqa: E402

CODES = (0, 8, 15)


def body(corner):
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))

    # Until the real-number model exists, each search starts from twice the code's
    # free-running frequency and widens a coarse bracket outward, in place of the model's edges.
    def one(code):
        folder = os.path.join(corner.folder, f"code{code:02d}")
        f_free, data = bench.free_run(corner, densities, os.path.join(folder, "free"), code)
        return f_free, bench.window(corner, densities, folder, code, f_free), bench.tail_current(data)

    windows = dict(zip(CODES, bench.parallel(one, CODES)))
    bench.figure("inj_dc_ma_free8", windows[8][2] * 1e3)
    for code, (f_free, (low, high), _) in windows.items():
        bench.figure(f"free_ghz_code{code}", f_free / 1e9)
        bench.figure(f"low_ghz_code{code}", low / 1e9)
        bench.figure(f"high_ghz_code{code}", high / 1e9)
        bench.figure(f"range_pct_code{code}", bench.range_pct(low, high))
    bench.figure("band_low_ghz", windows[15][1][0] / 1e9)
    bench.figure("band_high_ghz", windows[0][1][1] / 1e9)
    bench.note("agree_pct is not printed: the real-number model is not built yet")


if __name__ == "__main__":
    bench.main(body)
