import fcntl
import functools
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager

import numpy as np

from halver import measure, runtime

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Latch output pairs that get a noise current. The last slave drives the prescaler's ports.
LATCHES = [f"s{stage}{side}" for stage in range(1, 5) for side in ("m", "")]
LATCH_NETS = {latch: (f"xdut.xpre.{latch}_p", f"xdut.xpre.{latch}_n") for latch in LATCHES}
LATCH_NETS["s4"] = ("xdut.pre_p", "xdut.pre_n")

PD_RELEASE = 2e-9  # s; the bias is off before this
NOISE_STEP = 20e-12  # s between noise samples; flat to about 10 GHz
# The noise only has to seed the tank and the latches, whose asymmetry then grows by itself,
# and its breakpoints cost more than half of a run, so it stops here.
NOISE_END = 20e-9  # s


class BenchError(RuntimeError):
    """A simulation that failed or gave no output."""


class Corner:
    """The corner that signoff runs us at, from its environment."""

    def __init__(self, environ=os.environ):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(key)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.folder = environ["SIGNOFF_DIR"]
        self.name = environ["SIGNOFF_CORNER"]
        self.process = environ["SIGNOFF_PROCESS"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = int(environ.get("SIGNOFF_SEED") or 1)
        # block files that the bench includes itself
        self.includes = []


def workers():
    """ngspice runs at once over every command bench: the cores this process may use, or HALVER_JOBS."""
    if os.environ.get("HALVER_JOBS"):
        return max(1, int(os.environ["HALVER_JOBS"]))
    return len(os.sched_getaffinity(0)) or 2


# POOL
# signoff runs benches and corners side by side, so every ngspice run of every command bench
# takes one of workers() slots, each a file lock in the project's build folder.
SLOT_FOLDER = os.path.join(ROOT, "build", "slots")
SLOT_WAIT = 0.5  # s between tries when every slot is taken


@contextmanager
def slot(folder=SLOT_FOLDER, count=None):
    count = count or workers()
    os.makedirs(folder, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(os.path.join(folder, f"slot{index}.lock"), "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_WAIT)


def parallel(function, items):
    items = list(items)
    with ThreadPoolExecutor(len(items) or 1) as pool:
        return list(pool.map(function, items))


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def note(text):
    print(f"note: {text}", flush=True)


# DECKS

def code_bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"code {code} is not a 4-bit code")
    return [(code >> bit) & 1 for bit in range(4)]


def pick_code(frequencies, f_in):
    """The code whose free-running frequency lies nearest half the input (lowest code on a tie)."""
    distance = np.abs(np.asarray(frequencies, dtype=float) - f_in / 2)
    return int(np.flatnonzero(distance == distance.min())[0])


def noise_pwl(rng, sigma, tstop):
    """A seeded PWL of white noise with rms sigma, one sample every NOISE_STEP up to NOISE_END, then zero."""
    times = list(np.arange(0.0, min(tstop, NOISE_END) + NOISE_STEP / 2, NOISE_STEP))
    values = list(rng.normal(0.0, sigma, len(times)))
    if times[-1] < tstop:
        times.append(times[-1] + NOISE_STEP)
        values.append(0.0)
    pairs = " ".join(f"{t:.4e} {v:.4e}" for t, v in zip(times, values))
    return f"pwl({pairs})"


def noise_sigma(density):
    """rms of the PWL samples that gives a one-sided density (A/sqrt(Hz)) below a few GHz."""
    return density / np.sqrt(2 * NOISE_STEP)


# The drawn blocks' wiring as estimated before they were drawn. A bench that simulates a
# block's schematic adds its estimate; an extracted block carries its own.
CORE_WIRES = [
    "cwire_core_out_p out_p 0 30f",
    "cwire_core_out_n out_n 0 30f",
    "cwire_core_cs xdut.cs 0 15f",
    "cwire_core_inj_d xdut.inj_d 0 10f",
]
SUPPORT_WIRES = [
    "cwire_support_inj_g xdut.inj_g 0 5f",
]
BIAS_WIRES = [
    "cwire_bias_pref xdut.xbias.pref 0 5f",
    "cwire_bias_nref xdut.xbias.nref 0 5f",
    "cwire_bias_pmirror xdut.xbias.pmirror 0 20f",
]
CONVERTER_WIRES = [
    "cwire_c2c_amp xdut.xc2c.amp 0 2f",
    "cwire_c2c_out div_clk 0 3f",
]

# The prescaler's stage-1 wiring as estimated before it was drawn, for its schematic
PRESCALER_WIRES = [
    "cwire_pre_in_p out_p 0 3f",
    "cwire_pre_in_n out_n 0 3f",
    "cwire_pre_ck_p xdut.xpre.ck1_p 0 3f",
    "cwire_pre_ck_n xdut.xpre.ck1_n 0 3f",
    "cwire_pre_s1m_p xdut.xpre.s1m_p 0 2f",
    "cwire_pre_s1m_n xdut.xpre.s1m_n 0 2f",
    "cwire_pre_s1_p xdut.xpre.s1_p 0 2f",
    "cwire_pre_s1_n xdut.xpre.s1_n 0 2f",
]

# The leaf blocks and their schematics. A configuration that lists only some of them as cells
# leaves the others to the bench (missing_blocks).
BLOCK_FILES = {
    "bias": "ip/bias.spice",
    "inbuf": "ip/inbuf.spice",
    "ilfd_core": "ip/ilfd_core.spice",
    "ilfd_support": "ip/ilfd_support.spice",
    "coils": "ip/coils.spice",
    "prescaler": "ip/prescaler.spice",
    "cml_latch": "ip/cml_latch.spice",
    "cml2cmos": "ip/cml2cmos.spice",
}

# Each leaf block's instance in ip/halver.spice, as dut_lines places the macro
INSTANCES = {
    "bias": "xdut.xbias",
    "inbuf": "xdut.xinbuf",
    "ilfd_core": "xdut.xcore",
    "ilfd_support": "xdut.xsupport",
    "coils": "xdut.xcoils",
    "prescaler": "xdut.xpre",
    "cml2cmos": "xdut.xc2c",
}


def subckt_elements(netlist, subckt):
    """Token lists of the element lines inside one subcircuit of a netlist file."""
    inside = False
    with open(netlist) as handle:
        for line in handle:
            tokens = line.split()
            if not tokens:
                continue
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                inside = tokens[1] == subckt
            elif keyword == ".ends":
                inside = False
            elif inside and keyword[0].isalpha():
                yield tokens


# The input buffer's wiring as estimated before it was drawn, likewise. out_p is the macro's inj_in.
INBUF_WIRES = [
    "cwire_inbuf_out_p xdut.inj_in 0 15f",
    "cwire_inbuf_out_n xdut.xinbuf.out_n 0 15f",
    "cwire_inbuf_pre_p xdut.xinbuf.pre_p 0 5f",
    "cwire_inbuf_pre_n xdut.xinbuf.pre_n 0 5f",
    "cwire_inbuf_g_p xdut.xinbuf.g_p 0 5f",
    "cwire_inbuf_g_n xdut.xinbuf.g_n 0 5f",
]


@functools.lru_cache(maxsize=None)
def extracted(netlist, subckt):
    """True when the netlist defines subckt with extracted wiring capacitance in it."""
    return any(tokens[0].lower().startswith("c") for tokens in subckt_elements(netlist, subckt))


def extracted_core(netlist):
    return extracted(netlist, "ilfd_core")


@functools.lru_cache(maxsize=None)
def defined(netlist):
    """Names of the subcircuits that a netlist file defines."""
    names = set()
    with open(netlist) as handle:
        for line in handle:
            tokens = line.split()
            if len(tokens) > 1 and tokens[0].lower() == ".subckt":
                names.add(tokens[1])
    return frozenset(names)


def missing_blocks(netlist):
    """Schematic files of the leaf blocks that the netlist does not define, for corner.includes."""
    return [path for name, path in BLOCK_FILES.items() if name not in defined(netlist)]


def block_includes(corner):
    """The block files that a bench includes: its own, and the prescaler's schematic where neither
    they nor the netlist define the prescaler."""
    paths = list(corner.includes)
    if "prescaler" not in defined(corner.netlist) and BLOCK_FILES["prescaler"] not in paths:
        paths.append(BLOCK_FILES["prescaler"])
    return paths


def stepped_clock(steps, amplitude, tstop):
    """Clock sources whose frequency steps at the given times with a continuous phase.

    steps is [(start, frequency), ...] from time zero. A PWL carries the phase in cycles,
    exact between its breakpoints, and the sources take its sine.
    """
    starts = [start for start, _ in steps] + [tstop]
    cycles = measure.input_phase(steps, starts)
    pairs = " ".join(f"{start:.6e} {float(cycle)!r}" for start, cycle in zip(starts, cycles))
    return [
        f"vphase phase 0 pwl({pairs})",
        f"bclk_p src_p 0 v = 0.9 + {amplitude} * sin(2 * pi * v(phase))",
        f"bclk_n src_n 0 v = 0.9 - {amplitude} * sin(2 * pi * v(phase))",
    ]


# PIN RANGES
INPUT_VPPD = 0.6  # V, the input's nominal swing from 50 ohm a side
INPUT_RANGE = (0.5, 1.2)  # Vppd, the pin table's input range
LANE_LOAD = 31e-15  # F a side, the bench's lane buffer and its 20 fF wire at 2.4 GHz
LOAD_RANGE = (LANE_LOAD, 100e-15)  # F a side, the pin table's output load range


def dut_lines(corner, *, f_in, code, vppd=INPUT_VPPD, load=LANE_LOAD, ripple=None, peak=1,
              pd_release=PD_RELEASE, clock=True, steps=None, tstop=None, code_steps=None):
    """The macro with its bench loads, sources and supplies.

    With steps the clock steps in frequency (stepped_clock) in place of f_in, and with
    code_steps [(start, code), ...] the code pins step in place of code. load is the whole
    capacitance on each output, of which the lane buffer and its wire take LANE_LOAD; the rest
    is a longer wire. ripple (volts peak, hertz) is a sine on vdda.
    """
    bits = code_bits(code)
    vdd = corner.vdd
    if not INPUT_RANGE[0] - 1e-9 <= vppd <= INPUT_RANGE[1] + 1e-9:
        raise ValueError(f"{vppd} Vppd is outside the input range {INPUT_RANGE}")
    if load < LANE_LOAD - 1e-18:
        raise ValueError(f"{load * 1e15:g} fF is less than the lane buffer's own load")
    amplitude = vppd / 4  # volts peak a side
    supply = f"vdd vdda 0 {vdd}"
    if ripple:
        supply = f"vdd vdda 0 sin({vdd} {ripple[0]:.4e} {ripple[1]:.6e})"
    extra = load - LANE_LOAD
    wire = []
    if extra > 1e-18:
        wire = ["* a longer wire to the lane's buffer",
                f"cwire_lane_p out_p 0 {extra * 1e15:.2f}f", f"cwire_lane_n out_n 0 {extra * 1e15:.2f}f"]
    if clock:
        phase_p = f"sin(0.9 {amplitude} {f_in:.6e} 0 0 0)"
        phase_n = f"sin(0.9 {amplitude} {f_in:.6e} 0 0 180)"
    else:
        phase_p = phase_n = "dc 0.9"
    if steps:
        clock_lines = stepped_clock(steps, amplitude, tstop)
    else:
        clock_lines = [f"vclk_p src_p 0 {phase_p}", f"vclk_n src_n 0 {phase_n}"]
    lines = [
        f".include {corner.header}",
        f".include {corner.netlist}",
        *[f".include {ROOT}/{path}" for path in block_includes(corner)],
        f".include {ROOT}/ip/halver.spice",
        f".include {ROOT}/benches/lane_load.spice",
        f".include {ROOT}/benches/logic_load.spice",
        "",
        "* MACRO",
        f"xdut clk_p clk_n pd code0 code1 code2 code3 out_p out_n div_clk vdda 0 halver peak={peak}",
        supply,
        *([] if extracted_core(corner.netlist) else ["", "* CORE WIRE LOADS, ESTIMATED", *CORE_WIRES]),
        *([] if extracted(corner.netlist, "ilfd_support") else ["", "* SUPPORT WIRE LOADS, ESTIMATED", *SUPPORT_WIRES]),
        *([] if extracted(corner.netlist, "prescaler") else ["", "* PRESCALER WIRE LOADS, ESTIMATED", *PRESCALER_WIRES]),
        *([] if extracted(corner.netlist, "inbuf") else ["", "* INPUT BUFFER WIRE LOADS, ESTIMATED", *INBUF_WIRES]),
        *([] if extracted(corner.netlist, "bias") else ["", "* BIAS WIRE LOADS, ESTIMATED", *BIAS_WIRES]),
        *([] if extracted(corner.netlist, "cml2cmos") else ["", "* CONVERTER WIRE LOADS, ESTIMATED", *CONVERTER_WIRES]),
        "",
        "* LOADS",
        f"vlane vlane 0 {vdd}",
        "xlane out_p out_n vlane 0 lane_load",
        *wire,
        f"vlogic vlogic 0 {vdd}",
        "xlogic div_clk vlogic 0 logic_load",
        "",
        "* CLOCK, 50 ohm a side",
        *clock_lines,
        "rclk_p src_p clk_p 50",
        "rclk_n src_n clk_n 50",
        "",
        "* PINS",
        f"vpd pd_src 0 pwl(0 {vdd} {pd_release:.4e} {vdd} {pd_release + 100e-12:.4e} 0)",
        "rpd pd_src pd 100",
    ]
    for bit, value in enumerate(bits):
        if code_steps:
            lines.append(f"vcode{bit} code{bit}_src 0 {code_pwl(code_steps, bit, vdd)}")
        else:
            lines.append(f"vcode{bit} code{bit}_src 0 {value * vdd}")
        lines.append(f"rcode{bit} code{bit}_src code{bit} 1k")
    return lines


CODE_EDGE = 100e-12  # s, rise and fall of a code pin


def code_pwl(code_steps, bit, vdd):
    """PWL of one code pin for codes [(start, code), ...] from time zero."""
    points = []
    level = code_bits(code_steps[0][1])[bit] * vdd
    points.append((0.0, level))
    for start, code in code_steps[1:]:
        new = code_bits(code)[bit] * vdd
        if new != level:
            points += [(start, level), (start + CODE_EDGE, new)]
            level = new
    return "pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


def noise_lines(densities, tstop, seed):
    """Seeded noise currents across the tank and each latch's output pair."""
    rng = np.random.default_rng(seed)
    lines = ["", "* NOISE CURRENTS, sized from .noise"]
    lines.append(f"inoise_tank out_p out_n {noise_pwl(rng, noise_sigma(densities['tank']), tstop)}")
    for latch in LATCHES:
        sigma = noise_sigma(densities[latch])
        positive, negative = LATCH_NETS[latch]
        lines.append(f"inoise_{latch} {positive} {negative} {noise_pwl(rng, sigma, tstop)}")
    return lines


# A 5 ps step moved the final phase of a 4.5 GHz lock by 0.3 degrees against a 2 ps step and
# ran 2.3 times faster, with drift and settle time unchanged.
def transient(lines, *, tstop, vectors, output, step=5e-12, title="halver bench"):
    """A whole transient deck that writes vectors to output with wrdata."""
    # KLU gave the same crossings to 1e-17 s as ngspice's default solver, 6 to 15% sooner.
    # It stays out of the noise sizing run, whose .noise it breaks.
    deck = [f"* {title}"] + lines + [
        "",
        ".options klu",
        f".tran {step:.3e} {tstop:.4e} 0 {step:.3e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        "run",
        f"wrdata {output} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


# RUNNING

runs = 0  # ngspice runs of this bench, for its CPU note
RUNS_LOCK = threading.Lock()


def run_deck(folder, text, name="run"):
    """Run one deck in its own folder; return the folder. Any error raises.

    The run's own CPU time goes beside its deck (runtime.write_record).
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with slot():
        process = subprocess.Popen(["ngspice", "-b", deck, "-o", log], cwd=folder,
                                   stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
        # The benches run ngspice from threads, so each run is reaped by its own pid to get
        # that child's CPU time alone. stderr is the only pipe, so reading it first cannot block.
        errors = process.stderr.read()
        process.stderr.close()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    runtime.write_record(deck, usage)
    global runs
    with RUNS_LOCK:
        runs += 1
    with open(log, errors="replace") as handle:
        text = handle.read()
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|singular matrix|timestep too small", line, re.I)]
    if process.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {folder}: " + "; ".join(bad[:3] or [errors[-300:]]))
    return folder


def read(folder, output):
    return measure.read_wrdata(os.path.join(folder, output))


# NOISE SIZING

def noise_deck(corner, code=8):
    """Input-referred noise current densities across the tank and each latch's outputs."""
    lines = dut_lines(corner, f_in=4.5e9, code=code, clock=False, pd_release=0.0)
    lines = [line for line in lines if not line.startswith("vpd")]
    lines.append("vpd pd_src 0 0")
    lines.append("itank out_p out_n dc 0 ac 1")
    for latch in LATCHES:
        lines.append(f"i{latch} {' '.join(LATCH_NETS[latch])} dc 0 ac 0")
    control = [".control", "op"]
    frequencies = {"tank": 2.25e9}
    frequencies.update({latch: 1e9 for latch in LATCHES})
    for source, frequency in frequencies.items():
        name = "itank" if source == "tank" else f"i{source}"
        output = "out_p, out_n" if source == "tank" else ", ".join(LATCH_NETS[source])
        control.append(f"noise v({output}) {name} lin 1 {frequency:.4e} {frequency:.4e}")
        control.append(f"let density_{source} = inoise_spectrum")
        control.append(f"print density_{source}")
    control += [".endc", ".end"]
    return "\n".join(["* halver noise sizing"] + lines + [""] + control) + "\n"


def noise_densities(corner, folder):
    run_deck(folder, noise_deck(corner), "noise")
    with open(os.path.join(folder, "noise.log")) as handle:
        text = handle.read()
    densities = {}
    for source in ["tank"] + LATCHES:
        found = re.search(rf"^density_{source} = (\S+)", text, re.M)
        if not found:
            raise BenchError(f"no noise density for {source} in {folder}/noise.log")
        value = float(found.group(1))
        if not np.isfinite(value) or value <= 0:
            raise BenchError(f"noise density for {source} is {value}")
        densities[source] = value
    return densities


def main(body):
    """Run a bench body; any failure exits non-zero with its reason. Either way the bench's CPU time is noted."""
    try:
        body(Corner())
    except (BenchError, measure.MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    finally:
        print(runtime.note_line(runs), flush=True)


# LOCK RUNS

TANK = ["v(out_p)", "v(out_n)"]


def lock_run(corner, densities, folder, *, f_in, code, tstop, seed, peak=1, vectors=(),
             clock=True, steps=None, code_steps=None, **pins):
    """The macro from pd release with the clock running; returns its waveforms.

    pins go to dut_lines (vppd, load, ripple).
    """
    lines = dut_lines(corner, f_in=f_in, code=code, peak=peak, clock=clock, steps=steps, tstop=tstop,
                      code_steps=code_steps, **pins)
    lines += noise_lines(densities, tstop, seed)
    names = list(dict.fromkeys(TANK + list(vectors)))
    text = transient(lines, tstop=tstop, vectors=names, output="wave.txt")
    run_deck(folder, text)
    return read(folder, "wave.txt")


def tank_edges(data):
    return measure.crossings(data["time"], data["v(out_p)"] - data["v(out_n)"], "rising")


def judge(data, f_in, tstop):
    return measure.judge_lock(tank_edges(data), f_in, 0.0, tstop)


def code_wake(corner, densities, folder, *, f_in, code_before, code, tstop, seed, vectors=(), **pins):
    """A run whose code steps from code_before to code at pd release, against a run that holds
    code throughout, with the same input and noise: (measure.CodeWake, changed data, steady data).
    """
    cases = [("changed", [(0.0, code_before), (PD_RELEASE, code)]), ("steady", None)]

    def run(case):
        label, code_steps = case
        return lock_run(corner, densities, os.path.join(folder, label), f_in=f_in, code=code, tstop=tstop,
                        seed=seed, vectors=vectors, code_steps=code_steps, **pins)

    changed, steady = parallel(run, cases)
    # both inputs are the same sine from time zero, so t_ref is 0 in both
    found = measure.code_wake(tank_edges(changed), tank_edges(steady), f_in, 0.0, PD_RELEASE, tstop)
    return found, changed, steady


OSCILLATING_MV = 100.0  # least tank swing that counts as oscillation


def free_frequency(data, tstop, window=10e-9):
    """Free-running frequency from the tank's rising crossings in the last window."""
    swing = measure.swing_mv(data["time"], data["v(out_p)"], data["v(out_n)"], tstop - window, tstop)
    if swing < OSCILLATING_MV:
        raise measure.MeasureError(f"tank swing {swing:.1f} mVpp: not oscillating")
    edges = tank_edges(data)
    edges = edges[edges > tstop - window]
    if len(edges) < 5:
        raise measure.MeasureError(f"{len(edges)} tank crossings in the last {window * 1e9:g} ns")
    period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    return 1.0 / period


# M_inj's drain current all flows through the peaking coil, which stays a schematic model
# when the core is extracted; ngspice gives the branch current from inj_d toward cs.
COIL_CURRENT = "l.xdut.xcoils.lpeak#branch"
FREE_TSTOP = 40e-9


def free_run(corner, densities, folder, code, tstop=FREE_TSTOP, seed=1, peak=1, vectors=(COIL_CURRENT,)):
    data = lock_run(corner, densities, folder, f_in=4.5e9, code=code, tstop=tstop,
                    seed=seed, peak=peak, clock=False, vectors=vectors)
    return free_frequency(data, tstop), data


def free_point(corner, densities, code, seed=1):
    """One free-running run of a code in its own folder: (frequency, tank swing in mVpp, M_inj current)."""
    folder = os.path.join(corner.folder, f"free{code:02d}")
    frequency, data = free_run(corner, densities, folder, code, seed=seed)
    swing = measure.swing_mv(data["time"], data["v(out_p)"], data["v(out_n)"], FREE_TSTOP - 10e-9, FREE_TSTOP)
    return frequency, swing, tail_current(data)


# BANK ENDS
# One free-running run gives both ends of the tuning line. Code 0 builds up fastest, so the run
# starts there and steps to code 15, whose tank is then already swinging and settles within
# 16 ns at ss_cold. From pd release alone, code 15 needs about 38 ns there.
ENDS_SWITCH = 32e-9
ENDS_TSTOP = 52e-9


def until(data, end):
    keep = data["time"] <= end
    return {name: values[keep] for name, values in data.items()}


def free_ends(corner, densities, seed, load=LANE_LOAD, name="free"):
    """Codes 0 and 15 free-running from one run: {code: (frequency, tank swing in mVpp, M_inj current)}."""
    data = lock_run(corner, densities, os.path.join(corner.folder, name), f_in=4.5e9, code=0,
                    tstop=ENDS_TSTOP, seed=seed, clock=False, vectors=(COIL_CURRENT,),
                    code_steps=[(0.0, 0), (ENDS_SWITCH, 15)], load=load)
    found = {}
    for code, part, end in ((0, until(data, ENDS_SWITCH), ENDS_SWITCH), (15, data, ENDS_TSTOP)):
        swing = measure.swing_mv(part["time"], part["v(out_p)"], part["v(out_n)"], end - 10e-9, end)
        found[code] = (free_frequency(part, end), swing, tail_current(part))
    return found


def tail_current(data, window=10e-9):
    """M_inj's mean drain current over the last window of a run."""
    keep = data["time"] >= data["time"][-1] - window
    return -float(np.mean(data[COIL_CURRENT][keep]))


# PROBES
# Extraction flattens a block and renames its devices, so every probe inside a block is found
# from the netlist that is simulated: by a device's terminals, or by a net's name as extraction
# writes it (xl1m.track becomes xl1m_track).

def block_file(netlist, subckt):
    """The file that defines subckt for a bench: the netlist, or else the block's schematic, which
    the bench then includes itself."""
    if subckt in defined(netlist):
        return netlist
    if subckt not in BLOCK_FILES:
        raise BenchError(f"{netlist} does not define {subckt}, and it has no schematic")
    return os.path.join(ROOT, BLOCK_FILES[subckt])


def mos_devices(netlist, subckt, drain, gate, source):
    """[(name, model)] of the MOS devices of subckt with these terminals, drain and source either way
    round: Magic writes a device a finger, some of them swapped, and the merged netlist one device
    with m copies."""
    found = []
    for tokens in subckt_elements(block_file(netlist, subckt), subckt):
        if tokens[0].lower().startswith("x") and len(tokens) > 5 and tokens[2] == gate \
                and sorted((tokens[1], tokens[3])) == sorted((drain, source)):
            found.append((tokens[0].lower(), tokens[5].lower()))
    if not found:
        raise BenchError(f"no device of {subckt} in {block_file(netlist, subckt)} has drain {drain}, "
                         f"gate {gate} and source {source}")
    return found


# ngspice's [id] of a device with m copies is the whole device's current, and a device written with
# drain and source swapped gives it in the same sense, so the fingers' currents add.
def current_probes(netlist, subckt, drain, gate, source, instance=None):
    """Vectors whose sum is one device's drain current, in the block's instance (by default its
    place in the macro)."""
    return [f"@m.{instance or INSTANCES[subckt]}.{name}.m{model}[id]"
            for name, model in mos_devices(netlist, subckt, drain, gate, source)]


def probed_current(data, probes):
    return sum(data[vector] for vector in probes)


def device_probe(netlist, subckt, drain, gate, parameter):
    """ngspice vector of a MOS parameter, for the device of subckt with this drain and gate."""
    for tokens in subckt_elements(block_file(netlist, subckt), subckt):
        if tokens[0].lower().startswith("x") and len(tokens) > 5 and tokens[1:3] == [drain, gate]:
            return f"@m.{INSTANCES[subckt]}.{tokens[0].lower()}.m{tokens[5].lower()}[{parameter}]"
    raise BenchError(f"no device of {subckt} in {block_file(netlist, subckt)} has drain {drain} and gate {gate}")


def block_net(netlist, subckt, net):
    """ngspice name of a net inside a block, given as its schematic names it (xl1m.track).

    An instance that the block still holds keeps the hierarchical name; once extracted, the net
    must be on one of the block's elements under its flat name.
    """
    source = block_file(netlist, subckt)
    elements = list(subckt_elements(source, subckt))
    instance = net.split(".")[0].lower() if "." in net else None
    if instance and any(tokens[0].lower() == instance for tokens in elements):
        return f"{INSTANCES[subckt]}.{net}"
    flat = net.replace(".", "_")
    if any(flat in tokens[1:] for tokens in elements) or flat in subckt_ports(source, subckt):
        return f"{INSTANCES[subckt]}.{flat}"
    raise BenchError(f"{subckt} in {source} has no net {flat}")


def subckt_ports(netlist, subckt):
    with open(netlist) as handle:
        for line in handle:
            tokens = line.split()
            if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == subckt:
                return [token for token in tokens[2:] if "=" not in token]
    return []


# LOCK WINDOWS

# A search run locks at a frequency inside the window, then steps to the frequency under test
# with its phase continuous and holds it for two 20 ns lock windows and 10 ns before them. A
# point just past an edge enters the bottleneck at the step, so its slip shows in the windows;
# from pd release the bottleneck could fill both windows of an 80 ns run.
SEARCH_STEP = 24e-9
SEARCH_TSTOP = 74e-9
# Without a model, every window measured so far has its low edge 3.9 to 6.1% and its high edge
# 3.7 to 5.1% from twice the free-running frequency; an edge outside its bracket costs one more.
EDGE_BRACKETS = {-1: (0.037, 0.062), 1: (0.035, 0.06)}
EDGE_STEPS = 6  # a 2.5% bracket resolved to 0.04%, about 2 MHz
# About a model's edge: probes 1 MHz either side of it, then a bisection to 2 MHz or less in a
# bracket of 0.3% beyond the probe that failed. The model's edges lay within 8 MHz (0.2%) of the
# searched ones at all three corners. Twelve runs let the bracket move once: 2 probes, 3 halvings
# and its far end, then 3 halvings and its far end again.
GUESS_OFFSET = 1e6  # Hz
GUESS_REACH = 0.003  # of the edge frequency, from the model's edge
EDGE_RESOLUTION = 2e6  # Hz
GUESS_RUNS = 12
# A point a few MHz inside a low edge rings for 20 to 30 ns after the step from the centre, so the
# searches about a model's edge judge two windows that start 30 ns after it. At tt, 53 points of
# codes 0, 5, 8, 9 and 15 near their edges gave the verdicts of 224 ns runs at all but one, 0.5 MHz
# inside code 0's low edge. With 74 ns, 14 points that lock in 224 ns read unlocked.
SETTLED_TSTOP = 94e-9


def search_run(corner, densities, folder, *, code, f_start, f_in, seed, peak=1, tstop=SEARCH_TSTOP):
    """Lock verdict at f_in, reached by a step from a lock at f_start: measure.Lock."""
    steps = [(0.0, f_start), (SEARCH_STEP, f_in)]
    data = lock_run(corner, densities, folder, f_in=f_in, code=code, tstop=tstop,
                    seed=seed, peak=peak, steps=steps)
    # the input phase after the step is f_in (t - t_ref)
    t_ref = SEARCH_STEP - f_start * SEARCH_STEP / f_in
    return measure.judge_lock(tank_edges(data), f_in, t_ref, tstop)


def free_brackets(f_free, brackets=EDGE_BRACKETS):
    """Brackets {side: (inside, outside)} in Hz about twice the free-running frequency."""
    return {side: (2 * f_free * (1 + side * inner), 2 * f_free * (1 + side * outer))
            for side, (inner, outer) in brackets.items()}


def edges(corner, densities, folder, code, f_start, brackets, *, peak=1, seed=1, steps=EDGE_STEPS,
          guesses=None, offset=GUESS_OFFSET, resolution=EDGE_RESOLUTION, runs=GUESS_RUNS,
          tstop=SEARCH_TSTOP):
    """Edges of one code's lock window by bisection: {side: measure.Edge}, side -1 low and 1 high.

    brackets maps each side searched to its (inside, outside) frequencies, and every run
    starts locked at f_start. With guesses ({side: frequency}, a model's edges), each edge is
    found by measure.find_edge_near about its guess, within its bracket, with its first two
    probes run at once; without, by measure.find_edge in steps halvings.
    """
    results = {}

    def locks(f_in):
        key = round(f_in / 1e3)
        if key not in results:
            run_folder = os.path.join(folder, f"f{f_in / 1e6:.3f}")
            results[key] = search_run(corner, densities, run_folder, code=code, f_start=f_start,
                                      f_in=f_in, seed=seed, peak=peak, tstop=tstop).locked
        return results[key]

    def one(side):
        inside, outside = brackets[side]
        if guesses is not None:
            return measure.find_edge_near(locks, guesses[side], inside, outside, offset=offset,
                                          resolution=resolution, runs=runs, parallel=parallel)
        return measure.find_edge(locks, inside, outside, steps)

    sides = list(brackets)
    return dict(zip(sides, parallel(one, sides)))


def window(corner, densities, folder, code, f_free, brackets=EDGE_BRACKETS, **options):
    """Lock window of one code without a model: (low edge, high edge), the last locked frequencies."""
    found = edges(corner, densities, folder, code, 2 * f_free, free_brackets(f_free, brackets), **options)
    return found[-1].locked, found[1].locked


def range_pct(low, high):
    return 100 * (high - low) / ((high + low) / 2)


# CODE PICK

def fit_tuning(codes, frequencies):
    """Free-running frequency of every code from a few, with 1/f^2 linear in code: array of 16.

    The bank is binary, so the tank capacitance, and with it 1/f^2, steps evenly with the code.
    """
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(codes) < 2 or len(set(codes)) != len(codes) or len(codes) != len(frequencies):
        raise measure.MeasureError("need free-running frequencies of two or more distinct codes")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise measure.MeasureError(f"free-running frequencies {frequencies} are not all positive")
    slope, offset = np.polyfit(codes, frequencies ** -2.0, 1)
    if slope <= 0:
        raise measure.MeasureError("free-running frequency does not fall with the code")
    return (offset + slope * np.arange(16)) ** -0.5
