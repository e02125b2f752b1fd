import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench, measure, model  # noqa: E402

F_IN = 4.8e9
TSTOP = 70e-9
WINDOW = 20e-9
# The buffer is the configuration's only cell. Every other block runs on its schematic, and the
# core gets the wiring that bench.dut_lines estimates for it.
BLOCKS = ["ip/bias.spice", "ip/ilfd_core.spice", "ip/ilfd_support.spice", "ip/coils.spice",
          "ip/cml_latch.spice", "ip/cml2cmos.spice"]
TAILS = ["tail_pre", "tail"]


def tail_probes(netlist, tail):
    """Drain current vectors of every finger of one tail: the merged netlist has one device with m
    copies, Magic's a device a finger, some of them written with drain and source swapped."""
    probes = []
    for tokens in bench.subckt_elements(netlist, "inbuf"):
        if tokens[0].lower().startswith("x") and len(tokens) > 5 and tokens[2] == "ib_inbuf" \
                and {tokens[1], tokens[3]} == {tail, "vssa"}:
            probes.append(f"@m.xdut.xinbuf.{tokens[0].lower()}.m{tokens[5].lower()}[id]")
    if not probes:
        raise bench.BenchError(f"no device of inbuf in {netlist} drives {tail} from ib_inbuf")
    return probes


def body(corner):
    corner.includes = BLOCKS
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))
    vppd, load = bench.INPUT_RANGE[0], bench.LOAD_RANGE[1]

    # the code nearest half the input on the tuning line with the largest load, as the lock bench picks it
    ends = bench.free_ends(corner, densities, seed=corner.seed * 100, load=load, name="free_heavy")
    tuning = model.tuning_line(ends)
    code = bench.pick_code(tuning, F_IN)
    bench.figure("heavy_free_ghz_code0", ends[0][0] / 1e9)
    bench.figure("code_4g8", code)

    probes = {tail: tail_probes(corner.netlist, tail) for tail in TAILS}
    data = bench.lock_run(corner, densities, os.path.join(corner.folder, "lock"), f_in=F_IN, code=code,
                          tstop=TSTOP, seed=corner.seed * 10 + 17, vectors=sum(probes.values(), []),
                          vppd=vppd, load=load)
    last = data["time"] >= TSTOP - WINDOW
    for tail, vectors in probes.items():
        bench.figure(f"{tail}_ma", sum(abs(float(np.mean(data[vector][last]))) for vector in vectors) * 1e3)

    # A tank that never starts has too few crossings to judge, and that is no lock.
    try:
        lock = bench.judge(data, F_IN, TSTOP)
    except measure.MeasureError as error:
        bench.note(f"no lock verdict: {error}")
        bench.figure("locked_4g8", 0)
        return
    bench.figure("locked_4g8", int(lock.locked))
    bench.figure("drift_deg_4g8", lock.drift)
    bench.figure("period_ppm_4g8", lock.period_ppm)
    settle = measure.settle_time(bench.tank_edges(data), F_IN, 0.0, bench.PD_RELEASE, TSTOP)
    if settle is None:
        bench.note("not locked, so no settle time")
    else:
        bench.figure("settle_ns", settle * 1e9)


if __name__ == "__main__":
    bench.main(body)
