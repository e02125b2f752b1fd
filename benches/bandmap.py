import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench, model  # noqa: E402

TUNING_CODES = (0, 15)
BAND = (4.2e9, 4.8e9)
GRID = np.linspace(BAND[0], BAND[1], 61)  # 10 MHz apart


def model_windows(corner, densities):
    """Every code's window from the model at this corner: ({code: Window}, {code: Code})."""
    def free(code):
        return bench.free_point(corner, densities, code, seed=corner.seed * 100 + code)
    ends = dict(zip(TUNING_CODES, bench.parallel(free, TUNING_CODES)))
    tuning = bench.fit_tuning(list(ends), [frequency for frequency, _, _ in ends.values()])
    codes = model.code_runs(corner, densities, range(16), tuning)
    params = os.path.join(corner.folder, "model.txt")
    model.write_params(params, codes, corner.name)
    windows, _ = model.table(os.path.join(corner.folder, "table"), params)
    return windows, codes


def body(corner):
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))
    windows, codes = model_windows(corner, densities)
    for code, window in sorted(windows.items()):
        bench.figure(f"model_low_ghz_code{code}", window.low / 1e9, 5)
        bench.figure(f"model_high_ghz_code{code}", window.high / 1e9, 5)
        bench.figure(f"model_swing_mvpp_code{code}", window.swing)
        bench.figure(f"model_wake_ns_code{code}", (codes[code].bias_time + codes[code].build_time) * 1e9)

    # COVER OF THE BAND
    # At each frequency the margin is the distance to the nearer edge of the best code's window.
    margins = []
    for f_in in GRID:
        inside = [min(f_in - window.low, window.high - f_in) for window in windows.values()
                  if window.low <= f_in <= window.high]
        margins.append(max(inside) if inside else -1.0)
        if not inside:
            bench.note(f"{f_in / 1e9:.3f} GHz lies in no code's window")
    bench.figure("codes_at_4g2", sum(window.low <= BAND[0] <= window.high for window in windows.values()))
    bench.figure("codes_at_4g8", sum(window.low <= BAND[1] <= window.high for window in windows.values()))
    bench.figure("least_margin_mhz", min(margins) / 1e6)


if __name__ == "__main__":
    bench.main(body)
