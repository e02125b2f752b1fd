import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench, model  # noqa: E402

CODES = (0, 8, 15)
BAND = (4.2e9, 4.8e9)
# Each edge is bisected in a bracket about the model's edge, 0.45% of the edge frequency inward
# and outward, halved twice to about 10 MHz, and an edge outside it moves the bracket. The
# model's edges lay up to 9 MHz inside the transistors' at tt and up to 17 MHz off at ss_cold,
# and a range of 8% or more is read to 0.2% of itself. make searches halves a tighter bracket
# three times.
BRACKET = 0.0045
STEPS = 2


def body(corner):
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))

    # MODEL
    tuning = model.tuning_line(model.free_ends(corner, densities))
    _, codes, windows, _ = model.build(corner, densities, CODES, tuning)
    modelled = {}
    for code in CODES:
        window = windows[code]
        modelled[code] = bench.range_pct(window.low, window.high)
        bench.figure(f"model_low_ghz_code{code}", window.low / 1e9)
        bench.figure(f"model_high_ghz_code{code}", window.high / 1e9)
        bench.figure(f"model_range_pct_code{code}", modelled[code])
        bench.figure(f"model_residual_khz_code{code}", codes[code].relation.residual / 1e3)

    # SEARCHES ON TRANSISTORS
    def search(code):
        low, high = model.search_window(corner, densities, code, windows[code], BRACKET, BRACKET, STEPS)
        return low.locked, high.locked

    searched = dict(zip(CODES, bench.parallel(search, CODES)))
    differences = {}
    for code, (low, high) in searched.items():
        measured = bench.range_pct(low, high)
        bench.figure(f"low_ghz_code{code}", low / 1e9)
        bench.figure(f"high_ghz_code{code}", high / 1e9)
        bench.figure(f"range_pct_code{code}", measured)
        bench.figure(f"edge_error_mhz_low{code}", (windows[code].low - low) / 1e6)
        bench.figure(f"edge_error_mhz_high{code}", (windows[code].high - high) / 1e6)
        differences[code] = 100 * abs(modelled[code] - measured) / measured
        bench.figure(f"agree_pct_code{code}", differences[code])
    bench.figure("agree_pct", max(differences.values()))

    # BAND ENDS
    bench.figure("band_low_ghz", searched[15][0] / 1e9)
    bench.figure("band_high_ghz", searched[0][1] / 1e9)
    bench.figure("band_low_margin_mhz", (BAND[0] - searched[15][0]) / 1e6)
    bench.figure("band_high_margin_mhz", (searched[0][1] - BAND[1]) / 1e6)


if __name__ == "__main__":
    bench.main(body)
