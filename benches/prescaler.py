import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench, measure  # noqa: E402

# The blocks that the configuration has not drawn stay on their schematics around the drawn one.
SCHEMATICS = {"bias": ["ip/bias.spice"], "prescaler": ["ip/prescaler.spice", "ip/cml_latch.spice"],
              "cml2cmos": ["ip/cml2cmos.spice"]}
LOADS = ["benches/logic_load.spice"]

# Tank clock (Hz) and the tank's source impedance there: differential resistance at resonance and
# capacitance. Both come from an AC run of the merged core with the coil models at tt, M_inj off
# and the bank set to each code in turn: the peak of the differential impedance gives R, and half
# the slope of the admittance's imaginary part gives C. The values are interpolated between the
# two codes that resonate either side of each frequency (codes 14 and 15 at 2.115 and 2.087 GHz,
# 6 and 7 at 2.420 and 2.377 GHz). C agrees with 8.1 nH resonating at the same frequency.
TANKS = {"2g1": (2.1e9, 697.0, 709e-15), "2g4": (2.4e9, 855.0, 545e-15)}
CK1_VPPD = 0.4  # the specification's swing floor at the stage-1 clock inputs
AIM = 1.03  # first aim above it

CK1 = ["v(xpre.ck1_p)", "v(xpre.ck1_n)"]
TSTOP = 60e-9
DIVIDE = 16  # div_clk cycles per tank cycle
PERIODS = 4  # div_clk periods judged at the end of each run
RAIL_LOW, RAIL_HIGH = 0.1, 0.9  # of vdda
KICKS = [4e-9, 8e-9, 12e-9, 16e-9]  # after pd release


def includes(netlist):
    """Schematic files of the blocks that the netlist does not define, and the bench's loads."""
    drawn = bench.defined(netlist)
    return [path for name, paths in SCHEMATICS.items() if name not in drawn for path in paths] + LOADS


def schematic_wires(netlist):
    """The macro's wire estimates for the blocks that run on their schematics, on this bench's nets.
    The prescaler's inputs are the macro's out_p and out_n."""
    estimates = {"bias": bench.BIAS_WIRES, "prescaler": bench.PRESCALER_WIRES, "cml2cmos": bench.CONVERTER_WIRES}
    lines = []
    for name, wires in estimates.items():
        if not bench.extracted(netlist, name):
            lines += [wire.replace("xdut.", "").replace(" out_p ", " in_p ").replace(" out_n ", " in_n ")
                      for wire in wires]
    return lines


def circuit(corner, tank, amplitude, transient):
    """The prescaler, the bias and the converter, fed from the tank's source impedance."""
    frequency, resistance, capacitance = tank
    vdd = corner.vdd
    if transient:
        source_p = f"sin({vdd} {amplitude:.5f} {frequency:.6e} 0 0 0)"
        source_n = f"sin({vdd} {amplitude:.5f} {frequency:.6e} 0 0 180)"
        pd = f"pwl(0 {vdd} {bench.PD_RELEASE:.4e} {vdd} {bench.PD_RELEASE + 100e-12:.4e} 0)"
    else:
        source_p, source_n, pd = f"dc {vdd} ac 0.5", f"dc {vdd} ac 0.5 180", "dc 0"
    lines = [
        f".include {corner.header}",
        f".include {corner.netlist}",
        *[f".include {bench.ROOT}/{path}" for path in corner.includes],
        "",
        "* PRESCALER, CONVERTER AND BIAS",
        f"vdd vdda 0 {vdd}",
        "xbias pd vdda 0 ib_inbuf vbias_inj ib_pre1 ib_pre2 ib_pre3 ib_pre4 ib_c2c bias",
        "xpre in_p in_n pre_p pre_n ib_pre1 ib_pre2 ib_pre3 ib_pre4 vdda 0 prescaler",
        "xc2c pre_p pre_n div_clk pd ib_c2c vdda 0 cml2cmos",
        f"vlogic vlogic 0 {vdd}",
        "xlogic div_clk vlogic 0 logic_load",
        "",
        "* WIRES OF THE LEVEL ABOVE, as ip/halver.spice estimates them",
        *[f"cwire_{line} {line} 0 20f" for line in ("ib_pre1", "ib_pre2", "ib_pre3", "ib_pre4", "ib_c2c")],
        "cwire_pre_p pre_p 0 5f",
        "cwire_pre_n pre_n 0 5f",
        "",
        "* WIRES OF THE BLOCKS ON THEIR SCHEMATICS, ESTIMATED",
        *schematic_wires(corner.netlist),
        "",
        "* TANK, at the coil's centre-tap level",
        f"vtank_p tank_p 0 {source_p}",
        f"vtank_n tank_n 0 {source_n}",
        f"rtank_p tank_p in_p {resistance / 2:.2f}",
        f"rtank_n tank_n in_n {resistance / 2:.2f}",
        f"ctank_p in_p 0 {2 * capacitance * 1e15:.1f}f",
        f"ctank_n in_n 0 {2 * capacitance * 1e15:.1f}f",
        "",
        f"vpd pd_src 0 {pd}",
        "rpd pd_src pd 100",
    ]
    if transient:
        # A balanced netlist can sit in the latches' metastable state, so each stage's outputs get
        # a few small differential kicks while the bias comes up.
        points = ["0 0"]
        for kick in KICKS:
            start = bench.PD_RELEASE + kick
            points += [f"{start:.4e} 0", f"{start + 20e-12:.4e} 20u", f"{start + 220e-12:.4e} 20u",
                       f"{start + 240e-12:.4e} 0"]
        lines.append("")
        for stage in range(1, 5):
            nodes = "pre_p pre_n" if stage == 4 else f"xpre.s{stage}_p xpre.s{stage}_n"
            lines.append(f"ikick{stage} {nodes} pwl({' '.join(points)})")
    return lines


def ck1_gain(corner, folder):
    """|v(ck1_p) - v(ck1_n)| at each tank frequency for 1 V differential at the tank source."""
    gains = {}
    for name, tank in TANKS.items():
        frequency = tank[0]
        control = [".control", "op", f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                   "let gain = mag(v(xpre.ck1_p) - v(xpre.ck1_n))", "print gain", ".endc", ".end"]
        lines = ["* prescaler bench, ck1 gain"] + circuit(corner, tank, 0.0, False) + [""] + control
        bench.run_deck(os.path.join(folder, name), "\n".join(lines) + "\n", "gain")
        with open(os.path.join(folder, name, "gain.log")) as handle:
            found = re.search(r"^gain = (\S+)", handle.read(), re.M)
        if not found or not 0 < float(found.group(1)) < 1:
            raise bench.BenchError(f"no ck1 gain in {folder}/{name}/gain.log")
        gains[name] = float(found.group(1))
    return gains


def judge(data, frequency, vdd):
    """(divides, period error in %, div_clk periods seen) over the last PERIODS periods of a run."""
    time, clock = data["time"], data["v(div_clk)"]
    rising = measure.crossings(time, clock, "rising", vdd / 2)
    try:
        divider = measure.divider_check(rising, 2 * frequency, bench.PD_RELEASE, TSTOP, PERIODS)
    except measure.MeasureError as error:
        bench.note(f"{frequency / 1e9:g} GHz: {error}")
        return False, float("nan"), len(rising)

    # every judged period must swing past 10% and 90% of vdda
    highs = measure.crossings(time, clock, "rising", RAIL_HIGH * vdd)
    lows = measure.crossings(time, clock, "falling", RAIL_LOW * vdd)
    edges = rising[rising <= TSTOP][-PERIODS - 1:]
    full = all(np.any((highs > begin) & (highs <= end)) and np.any((lows > begin) & (lows <= end))
               for begin, end in zip(edges[:-1], edges[1:]))
    if not full:
        bench.note(f"{frequency / 1e9:g} GHz: div_clk does not reach both 10% and 90% of vdda every period")
    return divider.ok and full, divider.error_pct, len(rising)


def body(corner):
    corner.includes = includes(corner.netlist)
    gains = ck1_gain(corner, os.path.join(corner.folder, "gain"))

    def run(name):
        frequency = TANKS[name][0]
        folder = os.path.join(corner.folder, name)
        # The AC gain at the operating point misses the clock pair's large-signal gate load by a
        # few percent, so the first run aims above the floor and one more run rescales if needed.
        amplitude = AIM * CK1_VPPD / gains[name] / 4  # volts peak at each side of the source
        for attempt in range(2):
            lines = circuit(corner, TANKS[name], amplitude, True)
            bench.run_deck(os.path.join(folder, f"run{attempt}"),
                           bench.transient(lines, tstop=TSTOP, vectors=["v(div_clk)"] + CK1, output="wave.txt",
                                           title="prescaler bench"))
            data = bench.read(os.path.join(folder, f"run{attempt}"), "wave.txt")
            swing = measure.swing_mv(data["time"], data[CK1[0]], data[CK1[1]], TSTOP - 5e-9, TSTOP)
            if swing >= CK1_VPPD * 1e3:
                break
            amplitude *= AIM * CK1_VPPD * 1e3 / swing
        return judge(data, frequency, corner.vdd), swing

    results = dict(zip(TANKS, bench.parallel(run, TANKS)))
    verdicts = []
    for name, ((divides, error, edges), swing) in results.items():
        if swing < CK1_VPPD * 1e3:
            bench.note(f"{name}: ck1 swing {swing:.1f} mVpp is under the floor after the rescaled run")
        verdicts.append(divides and swing >= CK1_VPPD * 1e3)
        bench.figure(f"ck1_mvpp_{name}", swing)
        bench.figure(f"edges_{name}", edges)
        if np.isfinite(error):
            bench.figure(f"period_error_pct_{name}", error)
    bench.figure("divide_ok", int(all(verdicts)))

if __name__ == "__main__":
    bench.main(body)
