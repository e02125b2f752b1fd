import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench, measure  # noqa: E402

# Code 15 puts every bank bit's switch resistance across the tank, so its swing is the least.
CODE = 15
# The rest of the macro stays on its schematic around the extracted core.
BLOCKS = ["ip/bias.spice", "ip/inbuf.spice", "ip/ilfd_support.spice", "ip/coils.spice",
          "ip/cml_latch.spice", "ip/cml2cmos.spice"]
PRESCALER_INPUT = ["v(xdut.xpre.ck1_p)", "v(xdut.xpre.ck1_n)"]
WINDOW = 10e-9


def body(corner):
    corner.includes = BLOCKS
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))
    tstop = bench.FREE_TSTOP
    data = bench.lock_run(corner, densities, os.path.join(corner.folder, "free"), f_in=4.5e9, code=CODE,
                          tstop=tstop, seed=1, clock=False, vectors=PRESCALER_INPUT + [bench.COIL_CURRENT])
    bench.figure("inj_dc_ma", bench.tail_current(data) * 1e3)

    # A tank that does not start has no whole cycle, and its swing is then the noise's peak to peak.
    swings = {}
    for name, (positive, negative) in {"tank_swing_mvpp": ("v(out_p)", "v(out_n)"),
                                       "swing_mvpp": PRESCALER_INPUT}.items():
        try:
            swings[name] = measure.swing_mv(data["time"], data[positive], data[negative], tstop - WINDOW, tstop)
        except measure.MeasureError:
            last = data["time"] >= tstop - WINDOW
            differential = data[positive][last] - data[negative][last]
            swings[name] = float(differential.max() - differential.min()) * 1e3
            bench.note(f"{name}: no whole cycle in the last {WINDOW * 1e9:g} ns")
        bench.figure(name, swings[name])
    if swings["tank_swing_mvpp"] < bench.OSCILLATING_MV:
        bench.note("the tank is not oscillating, so no free-running frequency")
    else:
        bench.figure("free_ghz", bench.free_frequency(data, tstop) / 1e9)


if __name__ == "__main__":
    bench.main(body)
