import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from halver import bench  # noqa: E402

LIBRARY = os.path.join(bench.ROOT, "build", "cosim", "halver_test_cosim.so")

F_IN = float(os.environ.get("COSIM_F_IN_GHZ") or 4.5) * 1e9
# a shorter run while working; the map needs the whole scan
TSTOP = float(os.environ.get("COSIM_TSTOP_NS") or 0) * 1e-9

CODES = 16
WIN = 0
SETTLE = 32  # reference cycles, as in halver_test
DRAIN = 4
# IDLE, then every code, then the map
SCAN_CYCLES = 1 + CODES * (SETTLE + (8 << WIN) + DRAIN) + CODES

# The converter runs at f_in/32 within 19 ns of pd release at every corner, so the scan starts
# once the bias lines and the prescaler have settled on code 0.
RESET_RELEASE = 20e-9
TEST_RISE = 30e-9
MARGIN_CYCLES = 4

EDGE = 50e-12  # digital delays and edges, in place of XSPICE's 1 ns
PIN_EDGE = 100e-12  # code pin edges
STEP = 5e-12

INPUTS = ["rst_n", "ref_clk", "test"] + ["logic_low"] * 8 + ["logic_div"]
OUTPUTS = [f"logic_code{bit}" for bit in (3, 2, 1, 0)] + ["map_out", "map_valid", "any_lock"]
PROBED = ["ref_clk", "logic_div", "rst_n", "test"] + OUTPUTS


def logic_lines(corner, f_ref):
    """The sequencer in d_cosim, its reference clock, reset and test, and the bridges to the macro."""
    vdd = corner.vdd
    ramp = 100e-12
    return [
        "",
        "* TESTER",
        "vref_control ref_control 0 0",
        "aref ref_control ref_clk reference",
        f".model reference d_osc cntl_array=[-1 1] freq_array=[{f_ref:.9e} {f_ref:.9e}] duty_cycle=0.5",
        f"+ init_phase=0 rise_delay={EDGE:.3e} fall_delay={EDGE:.3e}",
        f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + ramp:.4e} {vdd})",
        f"vtest test_src 0 pwl(0 0 {TEST_RISE:.4e} 0 {TEST_RISE + ramp:.4e} {vdd})",
        "vlow low_src 0 0",
        "",
        "* BRIDGES INTO THE LOGIC",
        # win and code_in stay 0, so the code before the scan is the scan's first
        "ato_logic [rst_src test_src low_src div_clk] [rst_n test logic_low logic_div] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f}",
        f"+ rise_delay={EDGE:.3e} fall_delay={EDGE:.3e}",
        "",
        "* SEQUENCER",
        f"alogic [{' '.join(INPUTS)}] [{' '.join(OUTPUTS)}] sequencer",
        f'.model sequencer d_cosim simulation="{LIBRARY}" delay={EDGE:.3e}',
        "",
        "* CODE PINS, through the 1k resistors of the bench",
        "ato_pins [logic_code0 logic_code1 logic_code2 logic_code3]"
        " [code0_src code1_src code2_src code3_src] to_pins",
        f".model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2:.4f}",
        f"+ t_rise={PIN_EDGE:.3e} t_fall={PIN_EDGE:.3e}",
    ]


def deck(corner, densities, tstop):
    f_ref = F_IN / 32
    lines = [line for line in bench.dut_lines(corner, f_in=F_IN, code=0) if not line.startswith("vcode")]
    lines += bench.noise_lines(densities, tstop, corner.seed)
    lines += logic_lines(corner, f_ref)
    text = ["* halver test logic co-simulation"] + lines + [
        "",
        ".options klu",
        f".tran {STEP:.3e} {tstop:.4e} 0 {STEP:.3e}",
        ".control",
        "save v(div_clk)",
        "run",
        f"eprvcd {' '.join(PROBED)} > logic.vcd",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


# VCD

def read_vcd(path):
    """Value changes of a VCD's scalar signals: {name: (times in s, values)}."""
    if not os.path.isfile(path):
        raise bench.BenchError(f"no {path}")
    with open(path) as handle:
        text = handle.read()
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise bench.BenchError(f"no timescale in {path}")
    unit = int(scale.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
                                  "fs": 1e-15}[scale.group(2)]
    names = dict(re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)(?:\s+\[\d+\])?\s+\$end", text))
    if not names:
        raise bench.BenchError(f"no signals in {path}")
    changes = {name: ([], []) for name in names.values()}
    now = 0.0
    body = text.split("$enddefinitions", 1)[-1]
    for token in body.split():
        if token.startswith("#"):
            now = int(token[1:]) * unit
        elif token[0] in "01xXzZ" and token[1:] in names:
            times, values = changes[names[token[1:]]]
            times.append(now)
            values.append(int(token[0]) if token[0] in "01" else -1)
    return {name: (np.array(times), np.array(values)) for name, (times, values) in changes.items()}


def value_before(signal, moment):
    """A signal's value just before a moment."""
    times, values = signal
    index = np.searchsorted(times, moment, side="left") - 1
    return int(values[index]) if index >= 0 else -1


def rising(signal):
    times, values = signal
    previous = np.concatenate(([0], values[:-1]))
    return times[(values == 1) & (previous != 1)]


# RESULTS

def shifted_map(changes):
    """The map bits as shifted out, code 0 first: map_out before each reference edge while map_valid is high."""
    valid_rise = rising(changes["map_valid"])
    if not len(valid_rise):
        raise bench.BenchError("map_valid never rose")
    shifted = [value_before(changes["map_out"], edge) for edge in rising(changes["ref_clk"])
               if edge > valid_rise[0] and value_before(changes["map_valid"], edge) == 1]
    if len(shifted) != CODES or min(shifted) < 0:
        raise bench.BenchError(f"map_valid held for {len(shifted)} reference cycles, or map_out unknown")
    return shifted


def scan_codes(changes, outputs):
    """Codes the logic drove, in order, with the time each began."""
    times = sorted({time for name in outputs for time in changes[name][0]})
    codes = []
    for time in times:
        code = 0
        for bit in range(4):
            value = value_before(changes[f"logic_code{bit}"], time + 1e-15)
            code |= max(value, 0) << bit
        if not codes or codes[-1][1] != code:
            codes.append((time, code))
    return codes


# The converter's frequency is read over the last 30 reference cycles of each code, which take in
# the count window and leave out the first 14 cycles after the code changes.
RATIO_CYCLES = 30


def report(changes, f_ref, tstop):
    """Print the scan and the map from the logic's waveforms; fail without a whole map."""
    missing = [name for name in PROBED if name not in changes]
    if missing:
        raise bench.BenchError("not in logic.vcd: " + ", ".join(missing))

    # SCAN
    references = rising(changes["ref_clk"])
    if len(references) > 2:
        period = np.polyfit(np.arange(len(references)), references, 1)[0]
        bench.figure("ref_ppm", (period * f_ref - 1) * 1e6)
    codes = scan_codes(changes, [f"logic_code{bit}" for bit in range(4)])
    bench.figure("codes_driven", len(codes))
    bench.note("codes driven: " + " ".join(str(code) for _, code in codes))

    # DIV_CLK AGAINST THE REFERENCE
    converter = rising(changes["logic_div"])
    valid_rise = rising(changes["map_valid"])
    ends = [time for time, _ in codes[1:]] + list(valid_rise[:1])
    for (_, code), end in zip(codes, ends):
        edges = converter[(converter > end - RATIO_CYCLES / f_ref) & (converter <= end)]
        if len(edges) > 2:
            period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
            bench.figure(f"div_ratio_code{code}", 1 / (period * f_ref), digits=5)

    # MAP
    if not len(valid_rise):
        raise bench.BenchError(f"map_valid never rose in {tstop * 1e9:.1f} ns")
    shifted = shifted_map(changes)
    lock_map = sum(bit << code for code, bit in enumerate(shifted))
    any_lock = value_before(changes["any_lock"], tstop)
    if any_lock != int(lock_map != 0):
        raise bench.BenchError(f"any_lock {any_lock} disagrees with map {lock_map:#06x}")
    bench.figure("map", lock_map, digits=6)
    bench.note("map, code 0 first: " + "".join(str(bit) for bit in shifted))
    bench.figure("any_lock", any_lock)
    bench.figure("codes_locked", sum(shifted))


def body(corner):
    if not os.path.isfile(LIBRARY):
        raise bench.BenchError(f"no {LIBRARY}: make build/cosim/halver_test_cosim.so first")
    f_ref = F_IN / 32
    tstop = TSTOP or TEST_RISE + (SCAN_CYCLES + MARGIN_CYCLES) / f_ref
    bench.figure("f_in_ghz", F_IN / 1e9)
    bench.figure("tstop_ns", tstop * 1e9)

    densities = bench.noise_densities(corner, os.path.join(corner.folder, "noise"))
    folder = os.path.join(corner.folder, "scan")
    bench.run_deck(folder, deck(corner, densities, tstop))
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        log = handle.read()
    trouble = [line for line in log.splitlines()
               if re.search(r"d_cosim failed|mismatched XSPICE|no entry function|queue overflow", line)]
    if trouble:
        raise bench.BenchError("d_cosim: " + "; ".join(trouble[:3]))
    report(read_vcd(os.path.join(folder, "logic.vcd")), f_ref, tstop)


if __name__ == "__main__":
    bench.main(body)
