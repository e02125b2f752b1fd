import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench, model  # noqa: E402


def body(corner):
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))
    tuning = model.tuning_line(model.free_ends(corner, densities))
    _, _, windows, _ = model.build(corner, densities, range(16), tuning)

    # the lockrange bench's search: probes 1 MHz either side of the model's edge, then where one
    # fails a bisection to 2 MHz or less in a bracket reaching 0.3% from it, at most 12 runs an edge
    def search(code):
        return model.search_window(corner, densities, code, windows[code], bench.GUESS_REACH, runs=bench.GUESS_RUNS)

    worst = 0.0
    runs = 0
    for code, (low, high) in zip(range(16), bench.parallel(search, range(16))):
        window = windows[code]
        bench.figure(f"low_ghz_code{code}", low.locked / 1e9, 5)
        bench.figure(f"high_ghz_code{code}", high.locked / 1e9, 5)
        bench.figure(f"model_low_ghz_code{code}", window.low / 1e9, 5)
        bench.figure(f"model_high_ghz_code{code}", window.high / 1e9, 5)
        errors, calls = model.edge_figures(code, low, high, window)
        runs += calls
        measured = bench.range_pct(low.locked, high.locked)
        bench.figure(f"range_pct_code{code}", measured)
        bench.figure(f"agree_pct_code{code}", 100 * abs(bench.range_pct(window.low, window.high) - measured) / measured)
        worst = max(worst, *(abs(error) for error in errors))
    bench.figure("largest_error_mhz", worst)
    bench.figure("search_runs", runs)


if __name__ == "__main__":
    bench.main(body)
