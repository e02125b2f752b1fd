import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench, measure, model  # noqa: E402

INPUTS = {"4g2": 4.2e9, "4g5": 4.5e9, "4g8": 4.8e9}
WIN = 9  # W = 4096, the shortest window that the map may use

# TRANSISTOR SCAN
# One run a frequency steps the code pins from 0 to 15 as the sequencer does. Each code holds
# long enough to relock and show two lock windows, and only codes far from the model's window
# get a short hold: a code more than NEAR outside it is pulled by a percent or more, which a
# few cycles show.
NEAR = 0.01  # of the input frequency
HOLDS = {"far": (16e-9, 5.0), "inside": (30e-9, 10.0), "near": (60e-9, 20.0)}  # hold, window (ns)
WAKE = 16e-9  # extra hold of code 0, for the wake-up


def hold_class(window, f_in):
    margin = NEAR * f_in
    if f_in < window.low - margin or f_in > window.high + margin:
        return "far"
    if window.low + margin < f_in < window.high - margin:
        return "inside"
    return "near"


def transistor_scan(corner, densities, windows, label, f_in, seed):
    """Lock verdict of every code at f_in from one run with the code stepping: [0 or 1, ...]."""
    code_steps, ends, widths = [], [], []
    time = 0.0
    for code in range(16):
        hold, width = HOLDS[hold_class(windows[code], f_in)]
        code_steps.append((time, code))
        time += hold + (WAKE if code == 0 else 0.0)
        ends.append(time)
        widths.append(width)
    folder = os.path.join(corner.folder, f"scan_{label}")
    data = bench.lock_run(corner, densities, folder, f_in=f_in, code=0, tstop=time, seed=seed,
                          code_steps=code_steps)
    edges = bench.tank_edges(data)
    return [int(measure.judge_lock(edges, f_in, 0.0, end, width).locked) for end, width in zip(ends, widths)]


def bits(values):
    return "".join(str(value) for value in values)


def body(corner):
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))

    # MODEL OF EVERY CODE
    tuning = model.tuning_line(model.free_ends(corner, densities))
    params, _, windows, _ = model.build(corner, densities, range(16), tuning)
    if sorted(windows) != list(range(16)):
        raise bench.BenchError(f"the model's table gave codes {sorted(windows)}, not all 16")
    for code, window in windows.items():
        bench.figure(f"model_low_ghz_code{code}", window.low / 1e9)
        bench.figure(f"model_high_ghz_code{code}", window.high / 1e9)

    # LOGIC AROUND THE MODEL, W = 4096
    logic = {label: model.scan(os.path.join(corner.folder, "logic"), params, f_in, WIN)
             for label, f_in in INPUTS.items()}

    # TRANSISTORS
    labels = list(INPUTS)
    scans = bench.parallel(lambda index: transistor_scan(corner, densities, windows, labels[index],
                                                         INPUTS[labels[index]], corner.seed * 10 + index),
                           range(len(labels)))

    mismatches = 0
    for label, measured in zip(labels, scans):
        mapped, any_lock = logic[label]
        differ = [code for code in range(16) if mapped[code] != measured[code]]
        mismatches += len(differ)
        bench.note(f"{label}: logic around the model {bits(mapped)}, transistors {bits(measured)} (code 0 first)")
        bench.figure(f"locked_codes_{label}", int(np.sum(measured)))
        bench.figure(f"any_lock_{label}", any_lock)
        bench.figure(f"mismatches_{label}", len(differ))
        if differ:
            bench.note(f"{label}: codes {', '.join(str(code) for code in differ)} differ")
    bench.figure("mismatches", mismatches)


if __name__ == "__main__":
    bench.main(body)
