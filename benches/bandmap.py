import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench, model  # noqa: E402

BAND = (4.2e9, 4.8e9)
GRID = np.linspace(BAND[0], BAND[1], 61)  # 10 MHz apart


def body(corner):
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))
    tuning = model.tuning_line(model.free_ends(corner, densities))
    _, codes, windows, _ = model.build(corner, densities, range(16), tuning)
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
