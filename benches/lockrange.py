import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench, model  # noqa: E402

CODES = (0, 8, 15)
BAND = (4.2e9, 4.8e9)
# Each edge is probed 1 MHz either side of the model's edge, both runs at once. Where a probe fails
# the edge is bisected beyond it in a bracket reaching 0.3% of the edge frequency from the model's
# edge, which moves if the edge lies past it. An edge takes 2 runs within 1 MHz of the model's,
# 5 or 6 within the bracket and up to 12 past it, and more fails. The model's edges are judged
# to the plan's budget at tt, so only there is each edge resolved to 2 MHz, and elsewhere to 4.
REACH = bench.GUESS_REACH
RUNS = bench.GUESS_RUNS
RESOLUTION = {"tt": 2e6}
OTHER_RESOLUTION = 4e6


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
        return model.search_window(corner, densities, code, windows[code], REACH, runs=RUNS,
                                   resolution=RESOLUTION.get(corner.name, OTHER_RESOLUTION))

    found = dict(zip(CODES, bench.parallel(search, CODES)))
    searched = {code: (low.locked, high.locked) for code, (low, high) in found.items()}
    differences = {}
    runs = 0
    for code, (low, high) in searched.items():
        measured = bench.range_pct(low, high)
        bench.figure(f"low_ghz_code{code}", low / 1e9)
        bench.figure(f"high_ghz_code{code}", high / 1e9)
        bench.figure(f"range_pct_code{code}", measured)
        runs += model.edge_figures(code, *found[code], windows[code])[1]
        differences[code] = 100 * abs(modelled[code] - measured) / measured
        bench.figure(f"agree_pct_code{code}", differences[code])
    bench.figure("agree_pct", max(differences.values()))
    bench.figure("search_runs", runs)

    # BAND ENDS
    bench.figure("band_low_ghz", searched[15][0] / 1e9)
    bench.figure("band_high_ghz", searched[0][1] / 1e9)
    bench.figure("band_low_margin_mhz", (BAND[0] - searched[15][0]) / 1e6)
    bench.figure("band_high_margin_mhz", (searched[0][1] - BAND[1]) / 1e6)


if __name__ == "__main__":
    bench.main(body)
