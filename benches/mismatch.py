import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from halver import bench, measure  # noqa: E402
import lock  # noqa: E402

INPUTS = {"4g2": 4.2e9, "4g8": 4.8e9}
LOCK_TSTOP = 70e-9
WINDOW = 20e-9


def lock_case(corner, densities, label, f_in, code, seed):
    folder = os.path.join(corner.folder, label)
    probes = lock.Probes(corner.netlist)
    vectors = probes.nodes + probes.ck1 + ["v(div_clk)", bench.COIL_CURRENT]
    data = bench.lock_run(corner, densities, folder, f_in=f_in, code=code, tstop=LOCK_TSTOP,
                          seed=seed, vectors=vectors)
    time = data["time"]
    result = {"code": code, "stress": lock.stress(data, bench.PD_RELEASE, probes.stressed)}
    result["lock"] = bench.judge(data, f_in, LOCK_TSTOP)
    result["settle"] = measure.settle_time(bench.tank_edges(data), f_in, 0.0, bench.PD_RELEASE, LOCK_TSTOP)
    result["swing"] = measure.swing_mv(time, *(data[vector] for vector in probes.ck1), LOCK_TSTOP - WINDOW,
                                       LOCK_TSTOP)
    result["inj_dc"] = bench.tail_current(data, WINDOW)

    # A stopped or stuck converter is a divider failure, not a bench failure.
    converter = measure.crossings(time, data["v(div_clk)"], "rising", level=corner.vdd / 2)
    try:
        result["divider"] = measure.divider_check(converter, f_in, bench.PD_RELEASE, LOCK_TSTOP, periods=2)
    except measure.MeasureError as error:
        bench.note(f"{label}: {error}")
        result["divider"] = None
    return result


def body(corner):
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))

    # CODE FROM THE FREE-RUNNING ENDS
    ends = bench.free_ends(corner, densities, seed=corner.seed * 100)
    frequencies = {code: frequency for code, (frequency, _, _) in ends.items()}
    for code, frequency in frequencies.items():
        bench.figure(f"free_ghz_code{code}", frequency / 1e9)
    tuning = bench.fit_tuning(list(frequencies), list(frequencies.values()))

    # LOCK RUNS AT THE BAND ENDS
    cases = [(label, f_in, bench.pick_code(tuning, f_in), corner.seed * 10 + index)
             for index, (label, f_in) in enumerate(INPUTS.items())]
    results = dict(zip(INPUTS, bench.parallel(lambda case: lock_case(corner, densities, *case), cases)))

    chain = True
    for label, result in results.items():
        locked = result["lock"].locked
        divider = result["divider"]
        divided = divider is not None and divider.ok
        chain = chain and locked and divided
        bench.figure(f"code_{label}", result["code"])
        bench.figure(f"locked_{label}", int(locked))
        bench.figure(f"divider_ok_{label}", int(divided))
        if divider is not None:
            bench.figure(f"div_err_pct_{label}", divider.error_pct)
        if result["settle"] is None:
            bench.note(f"{label}: not locked, so no settle time")
        else:
            bench.figure(f"settle_ns_{label}", result["settle"] * 1e9)
        bench.figure(f"swing_mvpp_{label}", result["swing"])
        bench.figure(f"inj_dc_ma_{label}", result["inj_dc"] * 1e3)
        bench.figure(f"stress_v_{label}", result["stress"][1])
    bench.figure("chain_ok", int(chain))


if __name__ == "__main__":
    bench.main(body)
