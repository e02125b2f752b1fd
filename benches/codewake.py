import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench, model  # noqa: E402

F_IN = 4.8e9
CODE_BEFORE = 15  # every bank node held at 0 V in power-down
TSTOP = bench.PD_RELEASE + 70e-9
REST_WINDOW = 5e-9  # whole tank cycles at every code, so the swing averages out
BANK = [f"v(xdut.xcore.b{bit}{side})" for bit in range(4) for side in "pn"] + ["v(xdut.xsupport.vmid)"]


def mean_before(data, vector, end, width=REST_WINDOW):
    keep = (data["time"] > end - width) & (data["time"] <= end)
    return float(np.mean(data[vector][keep]))


def body(corner):
    corner.includes = bench.missing_blocks(corner.netlist)
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))
    code = bench.pick_code(model.tuning_line(model.free_ends(corner, densities)), F_IN)
    bench.figure("code", code)

    found, changed, _ = bench.code_wake(corner, densities, corner.folder, f_in=F_IN, code_before=CODE_BEFORE,
                                        code=code, tstop=TSTOP, seed=corner.seed * 10 + 1, vectors=BANK)
    if found.settle is None:
        bench.note("the phase never stays within 5 degrees of the steady run's, so settle_ns is the "
                   "run's length after pd release")
        bench.figure("settle_ns", (TSTOP - bench.PD_RELEASE) * 1e9)
    else:
        bench.figure("settle_ns", found.settle * 1e9)
    bench.figure("within_50ns", int(found.within))
    bench.figure("offset_deg", found.offset)

    # BANK NODES OF THE BITS THAT TURNED OFF
    turned_off = [bit for bit, (before, after) in enumerate(zip(bench.code_bits(CODE_BEFORE), bench.code_bits(code)))
                  if before and not after]
    for bit in turned_off:
        for side in "pn":
            vector = f"v(xdut.xcore.b{bit}{side})"
            bench.figure(f"b{bit}{side}_v_50ns", mean_before(changed, vector, bench.PD_RELEASE + 50e-9))
            bench.figure(f"b{bit}{side}_v_end", mean_before(changed, vector, TSTOP))
    bench.figure("vmid_v_end", mean_before(changed, "v(xdut.xsupport.vmid)", TSTOP))


if __name__ == "__main__":
    bench.main(body)
