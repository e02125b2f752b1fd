import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench, model  # noqa: E402


def body(corner):
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))
    tuning = model.tuning_line(model.free_ends(corner, densities))
    _, _, windows, _ = model.build(corner, densities, range(16), tuning)

    # a bracket reaching further out than in, since the model's edges lay inside at tt, halved
    # three times to about 3.4 MHz
    def search(code):
        return model.search_window(corner, densities, code, windows[code], 0.0015, 0.0045, 3)

    worst = 0.0
    for code, (low, high) in zip(range(16), bench.parallel(search, range(16))):
        window = windows[code]
        bench.figure(f"low_ghz_code{code}", low.locked / 1e9, 5)
        bench.figure(f"high_ghz_code{code}", high.locked / 1e9, 5)
        bench.figure(f"model_low_ghz_code{code}", window.low / 1e9, 5)
        bench.figure(f"model_high_ghz_code{code}", window.high / 1e9, 5)
        # the model's edge against the transistors' last locked point, in MHz
        errors = ((window.low - low.locked) / 1e6, (window.high - high.locked) / 1e6)
        bench.figure(f"error_mhz_low{code}", errors[0])
        bench.figure(f"error_mhz_high{code}", errors[1])
        measured = bench.range_pct(low.locked, high.locked)
        bench.figure(f"range_pct_code{code}", measured)
        bench.figure(f"agree_pct_code{code}", 100 * abs(bench.range_pct(window.low, window.high) - measured) / measured)
        worst = max(worst, *(abs(error) for error in errors))
    bench.figure("largest_error_mhz", worst)


if __name__ == "__main__":
    bench.main(body)
