import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from halver import bench, model  # noqa: E402
import lock  # noqa: E402

F_IN = 4.5e9


def body(corner):
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))
    frequencies = model.tuning_line(model.free_ends(corner, densities))

    # the model's code
    _, _, windows, picks = model.build(corner, densities, lock.nearest_codes(frequencies, F_IN), frequencies, [F_IN])
    pick = picks[F_IN]
    bench.figure("code", pick.code)
    bench.figure("model_low_ghz", windows[pick.code].low / 1e9)
    bench.figure("model_high_ghz", windows[pick.code].high / 1e9)
    if pick.wake > 0:
        bench.figure("model_wake_ns", pick.wake * 1e9)

    # the whole circuit from pd release
    result = lock.lock_case(corner, densities, "4g5", F_IN, pick.code, corner.seed * 10 + 1, lock.LOCK_TSTOP)
    bench.figure("locked", int(result["lock"].locked))
    bench.figure("divider_ok", int(result["divider"].ok))
    if result["settle"] is not None:
        bench.figure("settle_ns", result["settle"] * 1e9)
    bench.figure("swing_mvpp", result["swing"])
    bench.figure("idd_ma", result["idd"] * 1e3)


if __name__ == "__main__":
    bench.main(body)
