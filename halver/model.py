import os
import re
import subprocess
from collections import namedtuple

import numpy as np

from halver import bench, measure

MODEL = os.path.join(bench.ROOT, "model")
SOURCES = [os.path.join(MODEL, "halver_model.sv"), os.path.join(MODEL, "halver_model_table.sv")]

Relation = namedtuple("Relation", "center offset shape low high delay residual")
Code = namedtuple("Code", "relation swing bias_time build_time free_running tracks brackets")
Window = namedtuple("Window", "low high center swing free_running")
Pick = namedtuple("Pick", "code pulled wake")


# LOCKING RELATION
# p = 2 theta_out - phi_in at the input pins. A locked step holds the tank at
# f_in / 2 = f_c + K g(q), g(q) = sin(q) / (1 + m cos(q)), with K apart on each side of the centre.
# q = s (p - p0 - 2 pi tau (f_in - f_mid)): the buffer, coupling and peaking network delay the
# injection by tau (about 0.15 ns in the injection bench's AC phase), and s, +1 or -1, is the sense
# in which p turns as the input rises.

def relation(q, shape):
    q = np.asarray(q, dtype=float)
    return np.sin(q) / (1.0 + shape * np.cos(q))


def _solve(tank, q, shape):
    """Least squares of tank = f_c + K_low g (g < 0) + K_high g (g >= 0) for fixed q and m."""
    g = relation(q, shape)
    high = g >= 0
    if high.sum() < 2 or (~high).sum() < 2:
        return None
    design = np.column_stack([np.ones_like(g), np.where(high, 0.0, g), np.where(high, g, 0.0)])
    solution, _, rank, _ = np.linalg.lstsq(design, tank, rcond=None)
    if rank < 3 or solution[1] <= 0 or solution[2] <= 0:
        return None
    residual = float(np.sqrt(np.mean((design @ solution - tank) ** 2)))
    return solution, residual


def _simplex(function, start, scale, iterations=300):
    """Nelder-Mead minimum of function from start: (point, value)."""
    size = len(start)
    points = [np.array(start, dtype=float)]
    points += [points[0] + np.eye(size)[index] * scale[index] for index in range(size)]
    values = [function(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[index] for index in order]
        values = [values[index] for index in order]
        centroid = np.mean(points[:-1], axis=0)
        reflected = 2 * centroid - points[-1]
        value = function(reflected)
        if value < values[0]:
            expanded = 3 * centroid - 2 * points[-1]
            expanded_value = function(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = (centroid + points[-1]) / 2
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0]] + [(points[0] + point) / 2 for point in points[1:]]
                values = [values[0]] + [function(point) for point in points[1:]]
    best = int(np.argmin(values))
    return points[best], values[best]


FAILED = 1e12  # a fit value that every real fit beats
# The injection bench's AC phase puts the path's delay near 0.15 ns. A fit with more freedom can
# trade a negative delay against the shape on a few points, so the delay is held to the causal
# side and to a few times that.
DELAY_LIMIT_NS = 0.6


def fit_relation(tanks, phases, frequencies, starts=12):
    """Fit f_c, p0, m, the two strengths and the delay to locked points: Relation (Hz, rad, s).

    tanks are the tank frequencies, phases the measured p and frequencies the inputs. The linear
    part (f_c and the strengths) is solved exactly inside a simplex search over p0, m and tau,
    started from starts offsets in each sense. The offset is returned with the sense folded in.
    """
    tanks = np.asarray(tanks, dtype=float)
    phases = np.asarray(phases, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if not len(tanks) == len(phases) == len(frequencies) or len(tanks) < 7:
        raise measure.MeasureError(f"need 7 or more locked points, have {len(tanks)}")
    if not all(np.all(np.isfinite(values)) for values in (tanks, phases, frequencies)):
        raise measure.MeasureError("a locked point is not finite")
    middle = float(np.mean(frequencies))

    def angles(sense, offset, delay_ns):
        turned = phases - offset - 2 * np.pi * delay_ns * 1e-9 * (frequencies - middle)
        return np.angle(np.exp(1j * sense * turned))

    best = None
    for sense in (1, -1):
        def value(point):
            offset, shape, delay_ns = point
            if not 0.0 <= shape < 0.95 or not 0.0 <= delay_ns <= DELAY_LIMIT_NS:
                return FAILED
            found = _solve(tanks, angles(sense, offset, delay_ns), shape)
            return FAILED if found is None else found[1]
        for offset in np.linspace(0, 2 * np.pi, starts, endpoint=False):
            point, residual = _simplex(value, [offset, 0.4, 0.1], [0.2, 0.1, 0.1])
            if best is None or residual < best[0]:
                best = (residual, sense, point)
    residual, sense, (offset, shape, delay_ns) = best
    if residual >= FAILED:
        raise measure.MeasureError("no fit puts two locked points or more on each side of the centre")
    (center, low, high), _ = _solve(tanks, angles(sense, offset, delay_ns), shape)
    return Relation(float(center), float(sense * (offset % (2 * np.pi))), float(shape), float(low),
                    float(high), float(delay_ns * 1e-9), float(residual))


def half_windows(fit):
    """Largest tank detuning below and above the centre that the relation holds (Hz)."""
    peak = 1.0 / np.sqrt(1.0 - fit.shape ** 2)
    return fit.low * peak, fit.high * peak


# PARAMETER RUNS
# One run a code: the clock starts at twice the code's free-running frequency with pd released
# at 2 ns and locks, then steps up the high side and down the low side with its phase continuous.
# Each side is walked outward to its first step that does not converge, so that a settled step
# inside and a slipping step outside bracket the edge, and the steps beyond are dropped. The
# last two high steps and the last low step reach past every edge measured so far.
LOCK_START = 24e-9
STEP_TIME = 5e-9
OFFSETS = (0.010, 0.020, 0.026, 0.031, 0.036, 0.041, 0.046, 0.051, 0.056,
           -0.010, -0.020, -0.028, -0.034, -0.040, -0.046, -0.052, -0.058, -0.064)
# The first step of the low side relocks from the high side's last step, which has slipped,
# so its amplitude has not settled and it is left out.
RELOCK = 1 + next(index for index, offset in enumerate(OFFSETS) if offset < 0)
SWING_RISE = 0.9  # of the locked swing, for the build-up time


def replica_probes(netlist):
    """Vectors whose sum is the drain current of M_inj's replica, the diode on vbias_inj in the support block."""
    return bench.current_probes(netlist, "ilfd_support", "vbias_inj", "vbias_inj", "vssa")


Bracket = namedtuple("Bracket", "inside outside")  # input frequencies (Hz); outside None when every step held


def step_plan(f_first):
    steps = [(0.0, f_first)]
    for index, offset in enumerate(OFFSETS):
        steps.append((LOCK_START + index * STEP_TIME, f_first * (1 + offset)))
    return steps, LOCK_START + len(OFFSETS) * STEP_TIME


def walk(tracks, indices, holds=measure.converging):
    """Steps of one side that hold by holds, from the centre out to the first that does not:
    ([index, ...], Bracket, index of that first step or None)."""
    held = []
    for index in indices:
        if not holds(tracks[index]):
            if not held:
                raise measure.MeasureError(f"the first step of a side, at {tracks[index].frequency:.6e} Hz, slips")
            return held, Bracket(tracks[held[-1]].frequency, tracks[index].frequency), index
        held.append(index)
    return held, Bracket(tracks[held[-1]].frequency, None), None


def sides(tracks):
    """The converging steps of both sides, each side's bracket and the first high step that slips:
    ([index, ...], {side: Bracket}, index or None)."""
    high, high_bracket, slip = walk(tracks, range(1, RELOCK))
    low, low_bracket, _ = walk(tracks, range(RELOCK + 1, len(tracks)))
    return high + low, {1: high_bracket, -1: low_bracket}, slip


def clamp(fit, brackets):
    """The relation with each side's strength set so that its edge lies inside that side's bracket."""
    scale = np.sqrt(1.0 - fit.shape ** 2)
    strengths = {-1: fit.low, 1: fit.high}
    for side, bracket in brackets.items():
        edge = 2 * (fit.center + side * strengths[side] / scale)
        outside = bracket.outside if bracket.outside is not None else side * np.inf
        low, high = sorted((bracket.inside, outside))
        bounded = min(max(edge, low), high)
        strengths[side] = side * (bounded / 2 - fit.center) * scale
        if strengths[side] <= 0:
            raise measure.MeasureError(f"the edge at {bounded:.6e} Hz lies across the centre {2 * fit.center:.6e} Hz")
    return fit._replace(low=float(strengths[-1]), high=float(strengths[1]))


def fit_steps(tracks, low=None):
    """The relation of one parameter run's steps, each edge inside its bracket: (Relation, {side: Bracket}).

    low, when given, is the low edge walk's bracket and stands in for that of the steps."""
    # A converging step is taken at the phase that it heads for, where the tank runs at half the
    # input. Its mean over the step still lags the step before and pulls the relation inward.
    held, brackets, slip = sides(tracks)
    if low is not None:
        brackets[-1] = low
    tanks = [tracks[index].frequency / 2 for index in held]
    phases = [measure.settled_phase(tracks[index]) for index in held]
    frequencies = [tracks[index].frequency for index in held]
    # The high edge is a saddle-node: just past it the tank crawls through the relation's peak, so
    # the slowest cycle of the first high step that slips is a point of the relation near its
    # peak. The low edge is not (just past it the tank beats at 67 MHz or more), so it gets none.
    if slip is not None:
        tank, phase = measure.bottleneck(tracks[slip])
        tanks.append(tank)
        phases.append(phase)
        frequencies.append(tracks[slip].frequency)
    fit = fit_relation(tanks, phases, frequencies)
    return clamp(fit, brackets), brackets


# LOW EDGE WALK
# The low edge is a loss of stability short of the relation's fold: the last locked phases stop well
# before it, so neither the relation nor a fold through those phases places it, and the relation
# puts it 5 to 10 MHz inside at tt. A second run walks the low side from the centre through the
# same steps as far as the last that held, holds that step once more so that its phase settles,
# then goes on through the first run's bracket in fine steps, and the low edge is clamped into the
# finer bracket.
FINE_STEP = 0.0006  # of the first frequency, 2.7 MHz at 4.5 GHz


def low_plan(f_first, bracket):
    """Steps of the low edge walk inside the first run's low bracket: (steps, t_end)."""
    if bracket.outside is None or not bracket.outside < bracket.inside <= f_first:
        raise measure.MeasureError(f"the low bracket {bracket} does not lie below {f_first:.6e} Hz")
    frequencies = [f_first * (1 + offset) for offset in OFFSETS
                   if offset < 0 and f_first * (1 + offset) >= bracket.inside * (1 - 1e-12)]
    fine = FINE_STEP * f_first
    count = int(np.ceil((bracket.inside - bracket.outside) / fine - 1e-9))
    frequencies += [bracket.inside - index * fine for index in range(count + 1)]
    steps = [(0.0, f_first)] + [(LOCK_START + index * STEP_TIME, frequency)
                                for index, frequency in enumerate(frequencies)]
    return steps, LOCK_START + len(frequencies) * STEP_TIME


# below the low edge the tank runs above half the input, so p rises as it slips
LOW_SLIP = 1


def fine_holds(track):
    return measure.converging(track) or measure.still(track, LOW_SLIP)


def low_bracket(tracks):
    """The low edge walk's bracket: its last step that held and its first that slipped (None where
    every step held)."""
    return walk(tracks, range(1, len(tracks)), fine_holds)[1]


def code_run(corner, densities, folder, code, f_free, seed):
    """The parameter run and low edge walk of one code: Code, with the run's steps and the brackets."""
    steps, tstop = step_plan(2 * f_free)
    replica = replica_probes(corner.netlist)
    data = bench.lock_run(corner, densities, folder, f_in=steps[0][1], code=code, tstop=tstop,
                          seed=seed, steps=steps, vectors=replica)
    tracks = measure.step_tracks(bench.tank_edges(data), steps, tstop)
    _, first, _ = sides(tracks)
    low = None
    if first[-1].outside is not None:
        low_steps, low_stop = low_plan(steps[0][1], first[-1])
        low_data = bench.lock_run(corner, densities, folder + "_low", f_in=low_steps[0][1], code=code,
                                  tstop=low_stop, seed=seed, steps=low_steps)
        low = low_bracket(measure.step_tracks(bench.tank_edges(low_data), low_steps, low_stop))
    fit, brackets = fit_steps(tracks, low)

    time = data["time"]
    first_end = steps[1][0]
    swing = measure.swing_mv(time, data["v(out_p)"], data["v(out_n)"], first_end - 4e-9, first_end)
    grid, average = measure.moving_average(time, bench.probed_current(data, replica), 1e-9)
    early = grid < first_end
    bias = measure.settle_to_final(grid[early], average[early], bench.PD_RELEASE)
    if bias is None:
        raise measure.MeasureError(f"code {code}: the bias had not settled by {first_end * 1e9:.0f} ns")
    rise = measure.swing_rise(time, data["v(out_p)"], data["v(out_n)"], bench.PD_RELEASE, SWING_RISE * swing)
    if rise is None:
        raise measure.MeasureError(f"code {code}: the tank never built up to {SWING_RISE:.0%} of its swing")
    return Code(fit, swing, bias, max(rise - bias, 0.0), f_free, tracks, brackets)


def code_runs(corner, densities, codes, frequencies, label="model"):
    """Parameter runs of several codes side by side: {code: Code}."""
    def one(code):
        folder = os.path.join(corner.folder, label, f"code{code:02d}")
        return code_run(corner, densities, folder, code, frequencies[code], corner.seed * 100 + code)
    codes = list(codes)
    return dict(zip(codes, bench.parallel(one, codes)))


# The ends of the bank fix the tuning line that the runs start from.
def free_ends(corner, densities):
    """Codes 0 and 15 free-running: {code: (frequency, swing, M_inj current)}."""
    return bench.free_ends(corner, densities, seed=corner.seed * 100)


def tuning_line(ends):
    """Every code's free-running frequency from the runs of free_ends."""
    return bench.fit_tuning(list(ends), [frequency for frequency, _, _ in ends.values()])


def build(corner, densities, codes, tuning, inputs=()):
    """Parameter runs of codes, their file and the model's table: (params, {code: Code}, windows, picks)."""
    found = code_runs(corner, densities, codes, tuning)
    params = os.path.join(corner.folder, "model.txt")
    write_params(params, found, corner.name)
    windows, picks = table(os.path.join(corner.folder, "table"), params, inputs)
    return params, found, windows, picks


def search_window(corner, densities, code, window, reach, **options):
    """One code's edges on transistors, searched about the model's: (low, high) Edges.

    Each edge is probed either side of the model's edge and, where a probe fails, bisected
    beyond it in a bracket reaching reach (a fraction of the edge frequency) from the model's
    edge, by bench.edges with guesses (options: offset, resolution, runs). Every run starts
    locked at the window's centre.
    """
    brackets = {-1: (window.low * (1 + reach), window.low * (1 - reach)),
                1: (window.high * (1 - reach), window.high * (1 + reach))}
    folder = os.path.join(corner.folder, f"code{code:02d}")
    found = bench.edges(corner, densities, folder, code, window.center, brackets,
                        seed=corner.seed, guesses={-1: window.low, 1: window.high},
                        tstop=bench.SETTLED_TSTOP, **options)
    return found[-1], found[1]


def edge_figures(code, low, high, window):
    """Print each searched edge's bracket and the model's edge less its midpoint: (errors in MHz, runs)."""
    errors, runs = [], 0
    for side, edge, modelled_edge in (("low", low, window.low), ("high", high, window.high)):
        error = (modelled_edge - (edge.locked + edge.unlocked) / 2) / 1e6
        errors.append(error)
        bench.figure(f"{side}_locked_ghz_code{code}", edge.locked / 1e9, 6)
        bench.figure(f"{side}_unlocked_ghz_code{code}", edge.unlocked / 1e9, 6)
        bench.figure(f"edge_error_mhz_{side}{code}", error)
        bench.figure(f"edge_bracket_mhz_{side}{code}", abs(edge.unlocked - edge.locked) / 1e6)
        bench.figure(f"edge_runs_{side}{code}", edge.calls)
        runs += edge.calls
    return errors, runs


# MODEL FILE AND TABLE

def write_params(path, codes, corner_name):
    with open(path, "w") as handle:
        handle.write(f"# halver model parameters at {corner_name}, written by halver/model.py\n")
        handle.write("# code center offset shape k_low k_high swing bias_time build_time free_running\n")
        for code, value in sorted(codes.items()):
            fit = value.relation
            numbers = (fit.center, fit.offset, fit.shape, fit.low, fit.high, value.swing, value.bias_time,
                       value.build_time, value.free_running)
            handle.write(f"{code} " + " ".join(repr(float(number)) for number in numbers) + "\n")


def table(folder, params, inputs=()):
    """Run the model's table top in Icarus: ({code: Window}, {f_in: Pick})."""
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "halver_model_table.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + SOURCES, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise bench.BenchError(f"iverilog failed: {compiled.stderr.strip()[-400:]}")
    arguments = [f"+halver_params={params}"] + [f"+f_in{index}={f:.9e}" for index, f in enumerate(inputs)]
    result = subprocess.run(["vvp", "-n", binary] + arguments, capture_output=True, text=True)
    with open(os.path.join(folder, "table.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise bench.BenchError(f"the model's table failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return parse_table(result.stdout, inputs)


NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"


def parse_table(text, inputs=()):
    windows, picks = {}, {}
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] not in ("window", "pick", "pulled"):
            continue
        if not all(re.fullmatch(NUMBER, token) for token in tokens[1:]):
            raise measure.MeasureError(f"the model's table has a garbled line: {line!r}")
        if tokens[0] == "window" and len(tokens) == 7:
            code = int(tokens[1])
            windows[code] = Window(*(float(token) for token in tokens[2:7]))
        elif tokens[0] == "pick" and len(tokens) == 5:
            picks[float(tokens[1])] = Pick(int(tokens[2]), float(tokens[3]), float(tokens[4]))
        elif tokens[0] != "pulled":
            raise measure.MeasureError(f"the model's table has a line of the wrong length: {line!r}")
    if not windows:
        raise measure.MeasureError("the model's table gave no window")
    for f in inputs:
        if not any(abs(f - key) <= 1e-6 * f for key in picks):
            raise measure.MeasureError(f"the model's table gave no pick at {f:.6e} Hz")
    return windows, picks


# THE LOGIC AROUND THE MODEL

SCAN_SOURCES = [os.path.join(MODEL, "halver_model.sv"), os.path.join(MODEL, "halver_scan.sv"),
                os.path.join(bench.ROOT, "rtl", "halver_test.sv")]


def scan(folder, params, f_in, win):
    """One scan of the test sequencer around the model in Icarus: ([bit of code 0, ...], any_lock)."""
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "halver_scan.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + SCAN_SOURCES, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise bench.BenchError(f"iverilog failed: {compiled.stderr.strip()[-400:]}")
    result = subprocess.run(["vvp", "-n", binary, f"+halver_params={params}", f"+f_in={f_in:.9e}", f"+win={win}"],
                            capture_output=True, text=True)
    with open(os.path.join(folder, f"scan_{f_in / 1e6:.0f}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise bench.BenchError(f"the scan failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return parse_scan(result.stdout)


def parse_scan(text):
    found = re.findall(r"^map (\S+) ([01]{16}) ([01])$", text, re.M)
    if len(found) != 1:
        raise measure.MeasureError(f"the scan printed {len(found)} maps, not one")
    _, bits, any_lock = found[0]
    return [int(bit) for bit in reversed(bits)], int(any_lock)
