import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench  # noqa: E402

CODES = (0, 8, 15)
BAND = (4.2e9, 4.8e9)

# Away from typical only the band's end that the corner moves toward is searched: code 0's
# high edge where the tank runs slow, code 15's low edge where it runs fast. No row holds
# these margins, so their last step is 4 MHz.
BAND_ENDS = {"ss": [(0, 1)], "ff": [(15, -1)]}
BOTH_ENDS = [(0, 1), (15, -1)]
MARGIN_STEPS = 5


def free(corner, densities, code):
    folder = os.path.join(corner.folder, f"code{code:02d}", "free")
    return bench.free_run(corner, densities, folder, code)


def full(corner, densities):
    def one(code):
        f_free, data = free(corner, densities, code)
        folder = os.path.join(corner.folder, f"code{code:02d}")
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


def band_ends(corner, densities, ends):
    def one(end):
        code, side = end
        f_free, _ = free(corner, densities, code)
        folder = os.path.join(corner.folder, f"code{code:02d}")
        edge = bench.edges(corner, densities, folder, code, f_free, sides=(side,), steps=MARGIN_STEPS)[side]
        return f_free, edge.locked

    for (code, side), (f_free, edge) in zip(ends, bench.parallel(one, ends)):
        bench.figure(f"free_ghz_code{code}", f_free / 1e9)
        if side > 0:
            bench.figure(f"high_ghz_code{code}", edge / 1e9)
            bench.figure("band_high_margin_mhz", (edge - BAND[1]) / 1e6)
        else:
            bench.figure(f"low_ghz_code{code}", edge / 1e9)
            bench.figure("band_low_margin_mhz", (BAND[0] - edge) / 1e6)


def body(corner):
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))
    if corner.process == "tt":
        full(corner, densities)
    else:
        band_ends(corner, densities, BAND_ENDS.get(corner.process, BOTH_ENDS))
        bench.note("codes 0, 8 and 15 are searched in full at tt only, where their range rows are")
    bench.note("agree_pct is not printed: the real-number model is not built yet")


if __name__ == "__main__":
    bench.main(body)
