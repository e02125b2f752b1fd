import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench, measure, model  # noqa: E402

INPUTS = {"4g2": 4.2e9, "4g5": 4.5e9, "4g8": 4.8e9}
LOCK_TSTOP = 70e-9
STRESS_TSTOP = 60e-9
WINDOW = 20e-9

# Each bias line's diode at its block: drain and gate on the line, source on vssa
LINES = {
    "ib_inbuf": "inbuf",
    "vbias_inj": "ilfd_support",
    "ib_pre1": "prescaler",
    "ib_pre2": "prescaler",
    "ib_pre3": "prescaler",
    "ib_pre4": "prescaler",
    "ib_c2c": "cml2cmos",
}

# drain, gate, source of every device that the 1.95 V stress goal covers. A pair (block, net)
# is a net inside a block, as its schematic names it.
STRESSED = {
    "pair_p": ("out_p", "out_n", "xdut.cs"),
    "pair_n": ("out_n", "out_p", "xdut.cs"),
    "m_inj": ("xdut.inj_d", "xdut.inj_g", "0"),
}
for _bit in range(4):
    _gate = f"xdut.cg{_bit}"
    _plus, _minus = ("ilfd_core", f"b{_bit}p"), ("ilfd_core", f"b{_bit}n")
    STRESSED[f"bank{_bit}"] = (_plus, _gate, _minus)
    STRESSED[f"bank{_bit}_down_p"] = (_plus, _gate, "0")
    STRESSED[f"bank{_bit}_down_n"] = (_minus, _gate, "0")
for _latch, (_gate1, _gate2) in {"xl1m": ("ck1_p", "ck1_n"), "xl1s": ("ck1_n", "ck1_p")}.items():
    _tail = ("prescaler", f"{_latch}.cs")
    STRESSED[f"clock_{_latch}_1"] = (("prescaler", f"{_latch}.track"), ("prescaler", _gate1), _tail)
    STRESSED[f"clock_{_latch}_2"] = (("prescaler", f"{_latch}.hold"), ("prescaler", _gate2), _tail)
CK1 = [("prescaler", "ck1_p"), ("prescaler", "ck1_n")]


def net_name(netlist, net):
    return bench.block_net(netlist, *net) if isinstance(net, tuple) else net


def stressed(netlist):
    """STRESSED with every block's net under the name that the netlist gives it."""
    return {device: tuple(net_name(netlist, net) for net in nets) for device, nets in STRESSED.items()}


def line_probes(netlist):
    """{line: [vector, ...]} of each line diode's drain current."""
    return {line: bench.current_probes(netlist, block, line, line, "vssa") for line, block in LINES.items()}


class Probes:
    """The names of every vector that a lock case reads, from the netlist that is simulated."""

    def __init__(self, netlist):
        self.stressed = stressed(netlist)
        self.ck1 = [f"v({net_name(netlist, net)})" for net in CK1]
        self.lines = line_probes(netlist)
        nodes = sorted({node for nodes in self.stressed.values() for node in nodes if node != "0"})
        self.nodes = [f"v({node})" for node in nodes]
        self.vectors = (self.nodes + self.ck1 + ["v(div_clk)", "i(vdd)", bench.COIL_CURRENT]
                        + [vector for probes in self.lines.values() for vector in probes])


def node(data, name):
    if name == "0":
        return np.zeros_like(data["time"])
    return data[f"v({name})"]


def stress(data, t_from, devices):
    """Largest |Vgd|, |Vgs| or |Vds| of the devices {name: (drain, gate, source)} after t_from: (name, volts)."""
    keep = data["time"] >= t_from
    named = {}
    for device, (drain, gate, source) in devices.items():
        d, g, s = (node(data, name)[keep] for name in (drain, gate, source))
        named[f"{device}.vgd"] = g - d
        named[f"{device}.vgs"] = g - s
        named[f"{device}.vds"] = d - s
    return measure.largest_stress(named)


def nearest_codes(frequencies, f_in, count=2):
    """The count codes whose free-running frequency lies nearest half the input."""
    distance = np.abs(np.asarray(frequencies, dtype=float) - f_in / 2)
    return [int(code) for code in np.argsort(distance, kind="stable")[:count]]


def lock_case(corner, densities, label, f_in, code, seed, tstop, pins=None):
    """One lock run from pd release; pins go to bench.lock_run (vppd, load, code_steps)."""
    folder = os.path.join(corner.folder, label)
    probes = Probes(corner.netlist)
    vdsat = bench.device_probe(corner.netlist, "ilfd_core", "inj_d", "inj_g", "vdsat")
    data = bench.lock_run(corner, densities, folder, f_in=f_in, code=code, tstop=tstop,
                          seed=seed, vectors=probes.vectors + [vdsat], **(pins or {}))
    time = data["time"]
    result = {"code": code, "stress": stress(data, bench.PD_RELEASE, probes.stressed),
              "edges": bench.tank_edges(data)}
    lock = bench.judge(data, f_in, tstop)
    result["lock"] = lock
    result["settle"] = measure.settle_time(bench.tank_edges(data), f_in, 0.0, bench.PD_RELEASE, tstop)
    result["swing"] = measure.swing_mv(time, *(data[vector] for vector in probes.ck1), tstop - WINDOW, tstop)
    converter = measure.crossings(time, data["v(div_clk)"], "rising", level=corner.vdd / 2)
    result["divider"] = measure.divider_check(converter, f_in, bench.PD_RELEASE, tstop, periods=2)
    result["divider_settle"] = measure.divider_settle(converter, f_in, bench.PD_RELEASE)
    last = time >= tstop - WINDOW
    result["idd"] = -np.mean(data["i(vdd)"][last])
    result["inj_dc"] = bench.tail_current(data, WINDOW)
    result["headroom"] = np.min(data["v(xdut.inj_d)"][last] - data[vdsat][last])
    # Each line carries its blocks' switching ripple, so settling is judged on a 1 ns average,
    # which lags by 0.5 ns.
    result["lines"] = {}
    for line, currents in probes.lines.items():
        grid, average = measure.moving_average(time, bench.probed_current(data, currents), 1e-9)
        result["lines"][line] = measure.settle_to_final(grid, average, bench.PD_RELEASE)
    return result


def report(label, result):
    lock = result["lock"]
    bench.figure(f"code_{label}", result["code"])
    bench.figure(f"drift_deg_{label}", lock.drift)
    bench.figure(f"period_ppm_{label}", lock.period_ppm)
    bench.figure(f"swing_mvpp_{label}", result["swing"])
    bench.figure(f"div_err_pct_{label}", result["divider"].error_pct)
    bench.figure(f"div_first_ns_{label}", result["divider"].first_edge * 1e9)
    if result["divider_settle"] is None:
        bench.note(f"{label}: the converter never settled to f_in/32")
    else:
        bench.figure(f"div_settle_ns_{label}", result["divider_settle"] * 1e9)
    bench.figure(f"stress_v_{label}", result["stress"][1])
    bench.note(f"{label}: largest stress {result['stress'][0]}")
    if result["settle"] is None:
        bench.note(f"{label}: not locked, so no settle time")
    else:
        bench.figure(f"settle_ns_{label}", result["settle"] * 1e9)


# PIN RANGES
# The band's ends at the corner where each range end hurts most: the smallest input and the
# largest load at ss_cold, where the drive and the tank's reach are least, and the largest input
# at ff_hot, where the swing and the stress are highest. The smallest load is the bench's own,
# so the ff_hot runs at 4.2 GHz already hold the band's bottom with it.
SMALL_INPUT_CORNER = "ss_cold"
LARGE_INPUT_CORNER = "ff_hot"
HEAVY_LOAD_CORNER = "ss_cold"
# A code change at pd release, from every bit on to the model's code at the band's top, is judged
# against the lock phase of the run that holds that code, at ss_cold, where the bank's rest is
# slowest.
CODE_CHANGE_CORNER = "ss_cold"
CODE_BEFORE = 15


def range_cases(corner, densities, cases):
    """Extra lock cases at the pin ranges' ends for this corner, after the main ones."""
    picks = {case[0]: case[2] for case in cases}
    extra = []
    if corner.name == SMALL_INPUT_CORNER:
        for index, label in enumerate(("4g2", "4g8")):
            extra.append((f"{label}_small_input", INPUTS[label], picks[label], corner.seed * 10 + 11 + index,
                          LOCK_TSTOP, {"vppd": bench.INPUT_RANGE[0]}))
    if corner.name == LARGE_INPUT_CORNER:
        for index, label in enumerate(("4g2", "4g8")):
            extra.append((f"{label}_large_input", INPUTS[label], picks[label], corner.seed * 10 + 13 + index,
                          LOCK_TSTOP, {"vppd": bench.INPUT_RANGE[1]}))
    if corner.name == HEAVY_LOAD_CORNER:
        # the model's windows hold for the lane's load, so the code comes from the tuning line
        # with the largest load, nearest half the input
        load = bench.LOAD_RANGE[1]
        heavy = heavy_tuning(corner, densities, load)
        code = bench.pick_code(heavy, INPUTS["4g8"])
        bench.figure("heavy_free_ghz_code0", heavy[0] / 1e9)
        bench.figure("heavy_code_4g8", code)
        extra.append(("4g8_heavy_load", INPUTS["4g8"], code, corner.seed * 10 + 15, LOCK_TSTOP, {"load": load}))
    if corner.name == CODE_CHANGE_CORNER:
        # the same noise as the steady run, so that only the code's history differs
        steady = next(case for case in cases if case[0] == "4g8")
        extra.append(("4g8_code_change", INPUTS["4g8"], steady[2], steady[3], steady[4],
                      {"code_steps": [(0.0, CODE_BEFORE), (bench.PD_RELEASE, steady[2])]}))
    return extra


def heavy_tuning(corner, densities, load):
    return model.tuning_line(bench.free_ends(corner, densities, seed=corner.seed * 100, load=load, name="free_heavy"))


def range_figures(results):
    """Each pin-range row's verdict from its cases, where this corner ran them."""
    groups = {"small_input": ["4g2_small_input", "4g8_small_input"],
              "large_input": ["4g2_large_input", "4g8_large_input"],
              "heavy_load": ["4g8_heavy_load"]}
    for name, labels in groups.items():
        if any(label in results for label in labels):
            locked = all(label in results and results[label]["lock"].locked for label in labels)
            bench.figure(f"locked_{name}", int(locked))
    if "4g8_code_change" in results:
        try:
            found = measure.code_wake(results["4g8_code_change"]["edges"], results["4g8"]["edges"], INPUTS["4g8"],
                                      0.0, bench.PD_RELEASE, LOCK_TSTOP)
        except measure.MeasureError as error:
            # no steady lock phase to judge against, so the row fails and the others still count
            bench.note(f"the code change cannot be judged: {error}")
            bench.figure("code_change_ok", 0)
            return
        bench.figure("code_change_ok", int(found.within))
        bench.figure("code_change_offset_deg", found.offset)
        if found.settle is None:
            bench.note("after the code change the phase never stays within 5 degrees of the steady run's")
        else:
            bench.figure("code_change_ns", found.settle * 1e9)


def body(corner):
    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))
    for source, density in densities.items():
        bench.figure(f"noise_{source}_pa_rthz", density * 1e12)

    # FREE-RUNNING ENDS
    free = model.free_ends(corner, densities)
    for code, (frequency, swing, tail) in free.items():
        bench.figure(f"free_ghz_code{code}", frequency / 1e9)
        bench.figure(f"free_swing_mvpp_code{code}", swing)
        # the core bench prints M_inj's current at code 15 too, so the benches' tails can be compared
        bench.figure(f"inj_dc_ma_free{code}", tail * 1e3)
    frequencies = model.tuning_line(free)
    bench.figure("free_min_ghz", frequencies.min() / 1e9)
    bench.figure("free_max_ghz", frequencies.max() / 1e9)

    # CODE PICK
    # The two codes on either side of each input on the tuning line get the model's parameter
    # run, and the model picks the one whose window centre lies nearest the input.
    candidates = sorted({code for f_in in INPUTS.values() for code in nearest_codes(frequencies, f_in)})
    _, _, windows, picks = model.build(corner, densities, candidates, frequencies, list(INPUTS.values()))

    # LOCK RUNS
    cases = []
    for index, (label, f_in) in enumerate(INPUTS.items()):
        pick = picks[f_in]
        window = windows[pick.code]
        bench.figure(f"model_low_ghz_{label}", window.low / 1e9)
        bench.figure(f"model_high_ghz_{label}", window.high / 1e9)
        if pick.wake < 0:
            bench.note(f"{label}: the model puts {f_in / 1e9:g} GHz outside code {pick.code}'s window")
        else:
            bench.figure(f"model_wake_ns_{label}", pick.wake * 1e9)
        cases.append((label, f_in, pick.code, corner.seed * 10 + index, LOCK_TSTOP))
    if corner.name == "tt":
        # two more seeds at 4.5 GHz show that the prescaler leaves power-down the same way
        code = cases[1][2]
        cases += [("4g5_seed2", 4.5e9, code, corner.seed * 10 + 7, LOCK_TSTOP),
                  ("4g5_seed3", 4.5e9, code, corner.seed * 10 + 8, LOCK_TSTOP)]
    nominal = [case[0] for case in cases]
    # code 0 with the clock running is the highest swing a tester's scan can give, and the
    # largest input the highest drive
    cases.append(("code0_4g8", 4.8e9, 0, corner.seed * 10 + 9, STRESS_TSTOP, {"vppd": bench.INPUT_RANGE[1]}))
    cases += range_cases(corner, densities, cases)
    results = dict(zip([case[0] for case in cases],
                       bench.parallel(lambda case: lock_case(corner, densities, *case), cases)))
    stress_case = results.pop("code0_4g8")
    bench.figure("stress_v_code0_4g8", stress_case["stress"][1])
    bench.note(f"code0_4g8: largest stress {stress_case['stress'][0]}")

    for label, result in results.items():
        report(label, result)
    range_figures(results)

    # SUMMARY
    main = [label for label in INPUTS]
    for label in main:
        bench.figure(f"locked_{label}", int(results[label]["lock"].locked))
    bench.figure("swing_mvpp", measure.least({label: results[label]["swing"] for label in main})[1])
    settles = {label: results[label]["settle"] for label in main}
    if all(value is not None for value in settles.values()):
        bench.figure("settle_ns", measure.largest(settles)[1] * 1e9)
    else:
        bench.note("settle_ns not printed: a run did not lock")
    chain = all(results[label]["lock"].locked and results[label]["divider"].ok for label in nominal)
    bench.figure("chain_ok", int(chain))
    bench.figure("idd_ma", results["4g5"]["idd"] * 1e3)
    bench.figure("inj_dc_ma", results["4g5"]["inj_dc"] * 1e3)
    bench.figure("inj_headroom_mv", min(result["headroom"] for result in results.values()) * 1e3)
    worst = measure.largest({**{label: result["stress"][1] for label, result in results.items()},
                             "code0_4g8": stress_case["stress"][1]})
    bench.figure("stress_max_v", worst[1])

    # BIAS LINES AFTER PD RELEASE
    for line in LINES:
        times = [result["lines"][line] for result in results.values()]
        if any(value is None for value in times):
            bench.note(f"{line} had not settled by the end of a run")
        else:
            bench.figure(f"t98_ns_{line}", max(times) * 1e9)


if __name__ == "__main__":
    bench.main(body)
