import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench  # noqa: E402


def body(corner):
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))

    def one(code):
        return bench.free_point(corner, densities, code)

    for code, (frequency, swing, tail) in enumerate(bench.parallel(one, range(16))):
        bench.figure(f"free_ghz_code{code}", frequency / 1e9)
        bench.figure(f"free_swing_mvpp_code{code}", swing)
        bench.figure(f"inj_dc_ma_code{code}", tail * 1e3)


if __name__ == "__main__":
    bench.main(body)
