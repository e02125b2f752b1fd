import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench, measure, model  # noqa: E402

F_IN = 4.5e9
RIPPLE = 0.01  # V peak on vdda
# none first, for the phase's own spread; the rest from tens of MHz to a few GHz, none of them
# a simple fraction of the 2.25 GHz output
FREQUENCIES = [0.0, 21e6, 63e6, 210e6, 630e6, 1.7e9, 3.1e9]
TSTOP = 100e-9
# every corner has settled by 30 ns, and 60 ns holds a whole period of the slowest ripple
WINDOW_START = 40e-9


def label(frequency):
    return "none" if not frequency else f"{frequency / 1e6:g}mhz"


def body(corner):
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))
    code = bench.pick_code(model.tuning_line(model.free_ends(corner, densities)), F_IN)
    bench.figure("code", code)

    def one(frequency):
        ripple = (RIPPLE, frequency) if frequency else None
        data = bench.lock_run(corner, densities, os.path.join(corner.folder, label(frequency)), f_in=F_IN,
                              code=code, tstop=TSTOP, seed=corner.seed * 10 + 1, ripple=ripple)
        edges = bench.tank_edges(data)
        return (measure.phase_swing(edges, F_IN, 0.0, WINDOW_START, TSTOP),
                measure.judge_lock(edges, F_IN, 0.0, TSTOP))

    for frequency, (swing, lock) in zip(FREQUENCIES, bench.parallel(one, FREQUENCIES)):
        bench.figure(f"phase_pp_deg_{label(frequency)}", swing)
        bench.figure(f"locked_{label(frequency)}", int(lock.locked))


if __name__ == "__main__":
    bench.main(body)
