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
    f_free, data = bench.free_run(corner, densities, os.path.join(corner.folder, "free"), CODE,
                                  vectors=PRESCALER_INPUT + [bench.COIL_CURRENT])
    tstop = bench.FREE_TSTOP
    bench.figure("free_ghz", f_free / 1e9)
    bench.figure("tank_swing_mvpp", measure.swing_mv(data["time"], data["v(out_p)"], data["v(out_n)"],
                                                     tstop - WINDOW, tstop))
    bench.figure("swing_mvpp", measure.swing_mv(data["time"], *(data[vector] for vector in PRESCALER_INPUT),
                                                tstop - WINDOW, tstop))
    bench.figure("inj_dc_ma", bench.tail_current(data) * 1e3)


if __name__ == "__main__":
    bench.main(body)
