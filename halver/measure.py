from collections import namedtuple
import math
import os

import numpy as np


class MeasureError(ValueError):
    """Input that cannot be measured: a bad file, too few edges, no bracket."""


Lock = namedtuple("Lock", "locked drift period_ppm final")
Divider = namedtuple("Divider", "ok error_pct first_edge")
Edge = namedtuple("Edge", "locked unlocked calls")

DRIFT_LIMIT = 2.0  # degrees over the lock window
PERIOD_LIMIT = 100.0  # ppm
SETTLE_BAND = 5.0  # degrees
DIVIDER_LIMIT = 0.5  # percent
SLOW_BAND = 0.02  # fraction of the final value


# SIMULATOR OUTPUT

def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into {name: array}.

    A row whose time equals the time of the row before exactly is dropped,
    because ngspice can write a breakpoint twice. The first copy is kept.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header line (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data")

    rows = []
    for number, tokens in enumerate(lines[1:], start=2):
        if len(tokens) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(tokens)} columns, header has {len(names)}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric token in {' '.join(tokens)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    data = np.array(rows)

    step = np.diff(data[:, 0])
    if np.any(step < 0):
        number = int(np.argmax(step < 0)) + 3
        raise MeasureError(f"{path}:{number}: time goes backward")
    data = data[np.concatenate(([True], step > 0))]

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# CROSSINGS AND PHASE

def crossings(time, signal, edge, level=0.0):
    """Interpolated times where signal crosses level; edge is "rising" or "falling"."""
    time = np.asarray(time, dtype=float)
    offset = np.asarray(signal, dtype=float) - level
    high = offset >= 0
    if edge == "rising":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "falling":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    before, after = offset[index], offset[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def output_phase(out_rising, f_in, t_ref=0.0):
    """Phase in degrees [0, 360) of each output rising crossing against the input."""
    cycles = (np.asarray(out_rising, dtype=float) - t_ref) * f_in / 2
    return 360.0 * (cycles - np.floor(cycles))


def wrap(degrees):
    """Fold a phase difference into (-90, 90]; the two lock states are 180 apart."""
    degrees = np.asarray(degrees, dtype=float)
    return degrees - 180.0 * np.ceil((degrees - 90.0) / 180.0)


def final_phase(phase):
    """Circular mean of phases modulo 180, in [0, 180)."""
    doubled = np.exp(2j * np.radians(phase))
    return float(np.degrees(np.angle(doubled.mean())) / 2 % 180.0)


# LOCK AND SETTLE

def judge_lock(out_rising, f_in, t_ref, t_end, window_ns=20.0, windows=2):
    """Lock verdict over the last windows of window_ns before t_end: Lock(locked, drift, period_ppm, final).

    Every window must hold its phase within DRIFT_LIMIT, and every window must sit within
    DRIFT_LIMIT of the last one. A slip whose slow bottleneck fills the last window then
    still fails on the window before it.
    """
    if windows < 1:
        raise ValueError("need at least one window")
    out_rising = np.asarray(out_rising, dtype=float)
    width = window_ns * 1e-9
    starts = [t_end - (count + 1) * width for count in reversed(range(windows))]
    chunks = [out_rising[(out_rising > start) & (out_rising <= start + width)] for start in starts]
    for chunk in chunks:
        if len(chunk) < 4:
            raise MeasureError(f"{len(chunk)} output crossings in a {window_ns} ns lock window, need 4")

    final = final_phase(output_phase(chunks[-1], f_in, t_ref))
    drift = 0.0
    for chunk in chunks:
        phase = output_phase(chunk, f_in, t_ref)
        difference = wrap(phase - final)
        offset = float(wrap(final_phase(phase) - final))
        drift = max(drift, float(difference.max() - difference.min()), abs(offset))

    # Take the mean period as the fitted slope of crossing time against cycle
    # count. The end-point estimate carries the jitter of two single crossings,
    # and 1 ps at each end is already 100 ppm over 20 ns.
    inside = np.concatenate(chunks)
    period = np.polyfit(np.arange(len(inside)), inside, 1)[0]
    period_ppm = float((period * f_in / 2 - 1) * 1e6)

    locked = drift < DRIFT_LIMIT and abs(period_ppm) <= PERIOD_LIMIT
    return Lock(locked, drift, period_ppm, final)


def settle_time(out_rising, f_in, t_ref, t_start, t_end, window_ns=20.0, windows=2):
    """Seconds from t_start until the wrapped phase stays within 5 degrees of final.

    Returns None when the run is not locked, since there is no final value.
    """
    lock = judge_lock(out_rising, f_in, t_ref, t_end, window_ns, windows)
    if not lock.locked:
        return None

    out_rising = np.asarray(out_rising, dtype=float)
    after = out_rising[(out_rising >= t_start) & (out_rising <= t_end)]
    difference = wrap(output_phase(after, f_in, t_ref) - lock.final)
    outside = np.flatnonzero(np.abs(difference) > SETTLE_BAND)
    first = outside[-1] + 1 if len(outside) else 0
    return float(after[first] - t_start)


def phase_swing(out_rising, f_in, t_ref, t_start, t_end):
    """Peak-to-peak of the wrapped output phase, in degrees, over the crossings in [t_start, t_end].

    One sample a rising crossing, so a modulation above half the output frequency is aliased,
    but its peak-to-peak is kept over a window of many of its periods.
    """
    out_rising = np.asarray(out_rising, dtype=float)
    inside = out_rising[(out_rising >= t_start) & (out_rising <= t_end)]
    if len(inside) < 4:
        raise MeasureError(f"{len(inside)} output crossings from {t_start * 1e9:g} to {t_end * 1e9:g} ns, need 4")
    phase = output_phase(inside, f_in, t_ref)
    difference = wrap(phase - final_phase(phase))
    return float(difference.max() - difference.min())


CodeWake = namedtuple("CodeWake", "settle within offset reference")

CODE_WAKE_LIMIT = 50e-9  # s from pd release
GAP_LIMIT = 1.5  # output periods between crossings, once settled


def code_wake(changed_rising, steady_rising, f_in, t_ref, t_start, t_end, limit=CODE_WAKE_LIMIT,
              window_ns=20.0, windows=2):
    """A run whose code changes at t_start against the lock phase of a steady-code run:
    CodeWake(settle, within, offset, reference).

    Both runs must have the same input, phased by f_in from t_ref. reference is the steady run's
    final phase, and settle the seconds from t_start after which every crossing of the changed
    run stays within SETTLE_BAND of it, wrapped into (-90, 90], or None when the run ends
    outside the band. within says whether that holds by limit after t_start, and offset is the
    wrapped difference of the changed run's own final phase from reference.
    """
    numbers = (f_in, t_ref, t_start, t_end, limit)
    if not all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers):
        raise MeasureError(f"the code wake needs finite numbers, got {numbers}")
    if f_in <= 0 or limit <= 0:
        raise MeasureError(f"input frequency {f_in} and limit {limit} must be positive")
    if t_end < t_start + limit:
        raise MeasureError(f"the record ends {(t_end - t_start) * 1e9:.3g} ns after the change, "
                           f"before the {limit * 1e9:.3g} ns limit")
    runs = []
    for name, rising in (("changed", changed_rising), ("steady", steady_rising)):
        rising = np.asarray(rising, dtype=float)
        if rising.ndim != 1 or not np.all(np.isfinite(rising)) or np.any(np.diff(rising) <= 0):
            raise MeasureError(f"the {name} run's crossings are not a rising list of times")
        runs.append(rising)
    changed, steady = runs

    lock = judge_lock(steady, f_in, t_ref, t_end, window_ns, windows)
    if not lock.locked:
        raise MeasureError(f"the steady run is not locked (drift {lock.drift:.3g} degrees, "
                           f"{lock.period_ppm:.3g} ppm), so there is no lock phase to compare with")
    own = judge_lock(changed, f_in, t_ref, t_end, window_ns, 1)
    offset = float(wrap(own.final - lock.final))

    after = changed[(changed >= t_start) & (changed <= t_end)]
    difference = wrap(output_phase(after, f_in, t_ref) - lock.final)
    outside = np.flatnonzero(np.abs(difference) > SETTLE_BAND)
    first = outside[-1] + 1 if len(outside) else 0
    if first == len(after):
        return CodeWake(None, False, offset, lock.final)

    # A tank that stops leaves no crossing outside the band, so the settled part must be whole.
    period = 2.0 / f_in
    settled = np.concatenate((after[first:], [t_end]))
    if np.max(np.diff(settled)) > GAP_LIMIT * period:
        raise MeasureError(f"a gap of {np.max(np.diff(settled)) * 1e9:.3g} ns in the changed run's "
                           f"crossings after {after[first] * 1e9:.4g} ns")
    settle = float(after[first] - t_start)
    return CodeWake(settle, settle <= limit, offset, lock.final)


# STEPPED INPUT

def input_phase(steps, times):
    """Input phase in cycles at each time, for frequency steps [(start, frequency), ...] from time
    zero with a continuous phase."""
    if not steps:
        raise MeasureError("no frequency steps")
    starts = np.array([start for start, _ in steps], dtype=float)
    frequencies = np.array([frequency for _, frequency in steps], dtype=float)
    if starts[0] != 0.0 or np.any(np.diff(starts) <= 0):
        raise MeasureError(f"steps must start at zero and rise: {starts}")
    if np.any(frequencies <= 0) or not np.all(np.isfinite(frequencies)):
        raise MeasureError(f"step frequencies must be positive: {frequencies}")
    times = np.asarray(times, dtype=float)
    if np.any(times < 0):
        raise MeasureError("a time before the first step")
    accumulated = np.concatenate(([0.0], np.cumsum(frequencies[:-1] * np.diff(starts))))
    index = np.searchsorted(starts, times, side="right") - 1
    return accumulated[index] + frequencies[index] * (times - starts[index])


Track = namedtuple("Track", "frequency times phases")

# A step that still converges has its per-cycle phase increments dying out: the last under this
# and the mean of the last three under half that of the first three. Anything else slips, which
# also catches a slow slip whose phase moves too little in one step to fail a drift test.
CONVERGED_INCREMENT = 0.02  # radians a tank cycle, about 3.5 MHz of tank detuning
CONVERGED_RATIO = 0.5


def step_tracks(out_rising, steps, t_end):
    """Phase p = 2 theta_out - phi_in (radians, unwrapped) at every output rising crossing of
    every step: [Track, ...]."""
    out_rising = np.asarray(out_rising, dtype=float)
    ends = [start for start, _ in steps[1:]] + [t_end]
    found = []
    for (start, frequency), end in zip(steps, ends):
        if end <= start:
            raise MeasureError(f"step at {start} s ends before it starts")
        inside = out_rising[(out_rising > start) & (out_rising <= end)]
        if len(inside) < 7:
            raise MeasureError(f"{len(inside)} output crossings in the step at {start:.3g} s, need 7")
        turns = -input_phase(steps, inside)
        found.append(Track(frequency, inside, np.unwrap(2 * np.pi * (turns - np.floor(turns)))))
    return found


def converging(track):
    """True when the step's phase increments die out, so the step holds."""
    increments = np.abs(np.diff(track.phases))
    return bool(increments[-1] < CONVERGED_INCREMENT
                and increments[-3:].mean() < CONVERGED_RATIO * increments[:3].mean())


# A fine step of the low edge walk starts close to its own lock phase, so its increments are at the
# noise floor from the first cycle and need not die out, and near the low edge the phase rings, so
# it may swing back. Such a step holds unless p moves on in the sense of a slip. The limit was set
# on the fine steps of codes 0, 8 and 15 at tt against their searched edges.
STILL_INCREMENT = 0.005  # radians a tank cycle, about 1.7 MHz of p at a 2.1 GHz tank


def still(track, sense):
    """True when p moves in the sense of a slip (sense +1 or -1) by less than STILL_INCREMENT a
    cycle over the step's last three cycles."""
    if sense not in (1, -1):
        raise ValueError("sense must be +1 or -1")
    return bool(sense * np.diff(track.phases)[-3:].mean() < STILL_INCREMENT)


def settled_phase(track):
    """The phase that a converging step heads for, in [0, 2 pi).

    Near the centre the increments fall geometrically, so the rest of the movement is the last
    increment times r / (1 - r), r the median ratio of the last four. A ratio outside (0, 0.9),
    as in a ring, adds nothing.
    """
    increments = np.diff(track.phases)[-4:]
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = float(np.median(increments[1:] / increments[:-1]))
    rest = increments[-1] * ratio / (1 - ratio) if 0 < ratio < 0.9 else 0.0
    return float((track.phases[-1] + rest) % (2 * np.pi))


def bottleneck(track):
    """The slowest cycle of a slipping step: (tank frequency, phase in [0, 2 pi)) over that cycle."""
    increments = np.abs(np.diff(track.phases))
    slowest = int(np.argmin(increments))
    tank = 1.0 / (track.times[slowest + 1] - track.times[slowest])
    phase = (track.phases[slowest] + track.phases[slowest + 1]) / 2
    return float(tank), float(phase % (2 * np.pi))


def swing_rise(time, v_p, v_n, t_start, level_mv):
    """Seconds after t_start at which the differential peak-to-peak of a whole cycle first reaches level_mv.

    Returns None when no cycle reaches it.
    """
    time = np.asarray(time, dtype=float)
    differential = np.asarray(v_p, dtype=float) - np.asarray(v_n, dtype=float)
    keep = time >= t_start
    time, differential = time[keep], differential[keep]
    edges = crossings(time, differential, "rising")
    for begin, end in zip(edges[:-1], edges[1:]):
        cycle = differential[(time >= begin) & (time <= end)]
        if (cycle.max() - cycle.min()) * 1e3 >= level_mv:
            return float(begin - t_start)
    return None


# SWING

def swing_mv(time, v_p, v_n, t_start, t_stop):
    """Least differential peak-to-peak in mV over the whole cycles in [t_start, t_stop]."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(v_p, dtype=float) - np.asarray(v_n, dtype=float)
    keep = (time >= t_start) & (time <= t_stop)
    time, differential = time[keep], differential[keep]

    edges = crossings(time, differential, "rising")
    if len(edges) < 2:
        raise MeasureError(f"no whole output cycle between {t_start} and {t_stop}")
    swings = []
    for begin, end in zip(edges[:-1], edges[1:]):
        cycle = differential[(time >= begin) & (time <= end)]
        swings.append(cycle.max() - cycle.min())
    return float(min(swings) * 1e3)


# DIVIDER

def divider_check(rising, f_in, t_start, t_stop, periods=4):
    """Mean of the last periods in [t_start, t_stop] against 32/f_in: Divider(ok, error_pct, first_edge)."""
    if periods < 2:
        raise ValueError("need at least 2 periods")
    rising = np.asarray(rising, dtype=float)
    inside = rising[(rising > t_start) & (rising <= t_stop)]
    if len(inside) < periods + 1:
        raise MeasureError(
            f"{len(inside)} converter edges after {t_start}, need {periods + 1}")

    period = (inside[-1] - inside[-1 - periods]) / periods
    error_pct = float((period * f_in / 32 - 1) * 100)
    return Divider(abs(error_pct) <= DIVIDER_LIMIT, error_pct, float(inside[0]))


def divider_settle(rising, f_in, t_start, periods=2):
    """Seconds from t_start to the converter edge after which every period is 32/f_in within 0.5%.

    Returns None when fewer than periods good periods close the record.
    """
    rising = np.asarray(rising, dtype=float)
    rising = rising[rising > t_start]
    if len(rising) < 2:
        raise MeasureError(f"{len(rising)} converter edges after {t_start}")
    error = np.abs(np.diff(rising) * f_in / 32 - 1) * 100
    bad = np.flatnonzero(error > DIVIDER_LIMIT)
    first = bad[-1] + 1 if len(bad) else 0
    if len(error) - first < periods:
        return None
    return float(rising[first] - t_start)


# SLOW SIGNALS

def settle_to_final(time, signal, t0, final=None, tolerance=SLOW_BAND):
    """Seconds after t0 at which signal enters and stays within tolerance of final.

    The final value defaults to the time average over the last 10% of the
    record. Returns None when the record ends outside the band.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if final is None:
        tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
        tail_time, tail_signal = time[tail], signal[tail]
        area = np.sum(np.diff(tail_time) * (tail_signal[1:] + tail_signal[:-1]) / 2)
        final = area / (tail_time[-1] - tail_time[0])
    band = tolerance * abs(final)

    after = time >= t0
    time, signal = time[after], signal[after]
    outside = np.flatnonzero(np.abs(signal - final) > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(signal) - 1:
        return None

    # interpolate the entry into the band
    edge = final + math.copysign(band, signal[last] - final)
    fraction = (signal[last] - edge) / (signal[last] - signal[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - t0)


def moving_average(time, signal, width, step=10e-12):
    """Boxcar average over width seconds, on a uniform grid of step: (time, average)."""
    time = np.asarray(time, dtype=float)
    if width <= 0 or time[-1] - time[0] < width:
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is shorter than the {width:.3g} s average")
    grid = np.arange(time[0], time[-1], step)
    samples = np.interp(grid, time, np.asarray(signal, dtype=float))
    count = max(1, int(round(width / step)))
    average = np.convolve(samples, np.ones(count) / count, mode="valid")
    return grid[count - 1:], average


# WORST OF

def largest_stress(named):
    """Largest absolute value over named arrays: (name, value)."""
    peaks = {name: float(np.max(np.abs(values))) for name, values in dict(named).items()}
    return largest(peaks)


def least(values):
    """Smallest of named values (a mapping or (name, value) pairs): (name, value)."""
    return _pick(values, min)


def largest(values):
    """Largest of named values (a mapping or (name, value) pairs): (name, value)."""
    return _pick(values, max)


def _pick(values, choose):
    # Sort by name first so that a tie goes to the same name whatever the input order.
    items = sorted(dict(values).items())
    if not items:
        raise MeasureError("nothing to choose from")
    for name, value in items:
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name}: {value} is not a number")
    return choose(items, key=lambda item: item[1])


# LOCK WINDOW SEARCH

def find_edge(locks, inside, outside, steps=6, moves=3):
    """One edge of a lock window by bisection: Edge(locked, unlocked, calls).

    locks is a callable f -> bool. The bracket's ends are taken on trust: inside to lock
    and outside not. After the bisection each end that no run has confirmed is run, and
    if it proves wrong the bracket moves past it by its own width and the bisection starts
    again, at most moves times. The returned ends are always simulated points.
    """
    if inside == outside:
        raise ValueError("inside must differ from outside")
    calls = 0

    def probe(frequency):
        nonlocal calls
        calls += 1
        return bool(locks(frequency))

    width = outside - inside
    for _ in range(moves + 1):
        near, far = inside, outside
        near_seen = far_seen = False
        for _ in range(steps):
            middle = (near + far) / 2
            if probe(middle):
                near, near_seen = middle, True
            else:
                far, far_seen = middle, True

        if not far_seen and probe(far):
            inside, outside = far, far + width
            continue
        if not near_seen and not probe(near):
            inside, outside = near - width, near
            continue
        return Edge(near, far, calls)
    raise MeasureError(f"no edge found after moving the bracket {moves} times (last {inside} to {outside})")


def find_edge_near(locks, guess, inside, outside, *, offset, resolution, runs=12, parallel=None):
    """One edge of a lock window about a guess at it: Edge(locked, unlocked, calls).

    locks is a callable f -> bool, and inside and outside are the ends of a bracket about the
    guess, inside locked and outside not, which set the edge's side. The first two runs are at
    offset either side of the guess, inside and outside, at once through parallel (a callable
    (function, items) -> list). If the inside one locks and the outside one does not, they are
    the answer. Otherwise the bisection goes beyond the probe that failed, between it and the
    bracket's end on that side, until the two ends are at most resolution apart; an end that
    no run confirms is run at the end, and if it proves wrong the bracket moves past it by its
    own width, as find_edge does. The returned ends are always simulated points, and a search
    that takes more than runs runs, or sees the outside probe lock and the inside one not,
    fails with MeasureError.
    """
    numbers = (guess, inside, outside, offset, resolution)
    if not all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers):
        raise MeasureError(f"the edge search needs finite numbers, got {numbers}")
    if inside == outside:
        raise MeasureError("inside must differ from outside")
    if offset <= 0 or resolution < 2 * offset:
        raise MeasureError(f"the probe offset {offset} must be positive and at most half the resolution {resolution}")
    out = 1 if outside > inside else -1
    if not (out * (guess - inside) > offset and out * (outside - guess) > offset):
        raise MeasureError(f"the guess {guess} must lie more than {offset} inside the bracket {inside} to {outside}")
    if runs < 2:
        raise MeasureError("the edge search needs at least two runs")
    parallel = parallel or (lambda function, items: [function(item) for item in items])
    calls = 0

    def probe(*frequencies):
        nonlocal calls
        if calls + len(frequencies) > runs:
            raise MeasureError(f"no edge within {resolution} after {calls} runs about {guess} "
                               f"(last {near} locked to {far} not)")
        calls += len(frequencies)
        return [bool(verdict) for verdict in parallel(locks, list(frequencies))]

    near, far = guess - out * offset, guess + out * offset
    near_locks, far_locks = probe(near, far)
    if far_locks and not near_locks:
        raise MeasureError(f"{far} locks and {guess - out * offset} does not: the lock is not monotonic about {guess}")
    # the bisection's ends: the probe that failed (simulated) and the bracket's end past it (trusted)
    near_seen = far_seen = True
    width = abs(outside - inside)
    if far_locks:
        near, far, far_seen = far, outside, False
    elif not near_locks:
        near, far, near_seen = inside, near, False
    while True:
        while abs(far - near) > resolution * (1 + 1e-9):
            middle = (near + far) / 2
            if probe(middle)[0]:
                near, near_seen = middle, True
            else:
                far, far_seen = middle, True
        if not far_seen:
            far_seen = True
            if probe(far)[0]:
                near, far, far_seen = far, far + out * width, False
                continue
        if not near_seen:
            near_seen = True
            if not probe(near)[0]:
                near, far, near_seen = near - out * width, near, False
                continue
        return Edge(near, far, calls)
