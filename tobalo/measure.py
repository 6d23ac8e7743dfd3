"""Waveform measurements shared by the benches."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(
            f"time and value must be one-dimensional and of equal length, not {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        index = int(np.nonzero(np.diff(t) <= 0)[0][0])
        raise MeasureError(f"time must increase strictly (point {index + 1} at {t[index + 1]:.9e} s)")
    return t, v


def _sequence(values, name, minimum):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} must be a sequence of numbers") from error
    if values.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {values.shape}")
    if len(values) < minimum:
        raise MeasureError(f"{name} needs at least {minimum} entries, not {len(values)}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def _edges(values, name, minimum):
    values = _sequence(values, name, minimum)
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} must rise strictly")
    return values


def _decisions(values, name="decisions"):
    values = _sequence(values, name, 1)
    if not np.all((values == 0) | (values == 1)):
        raise MeasureError(f"{name} must be 1 (early) or 0 (late)")
    return values.astype(int)


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level in the given direction, linearly interpolated.

    A sample exactly at level counts as above it.
    """
    t, v = _checked(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if not np.isfinite(level):
        raise MeasureError(f"level must be finite, not {level!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(t, v, level, edge="rise"):
    times = crossings(t, v, level, edge)
    if len(times) < 2:
        raise MeasureError(f"fewer than two {edge} edges: no period can be measured")
    return np.diff(times)


def frequency(t, v, level, edge="rise"):
    """Mean frequency over the whole periods in the waveform."""
    times = crossings(t, v, level, edge)
    if len(times) < 2:
        raise MeasureError(f"fewer than two {edge} edges: no frequency can be measured")
    return (len(times) - 1) / (times[-1] - times[0])


def duty(t, v, level):
    """Mean share of each whole period, from a rising edge, spent above level."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if len(rises) < 2:
        raise MeasureError("fewer than two rising edges: no duty can be measured")
    spans = np.diff(rises)

    # a glitch splits a period in two, and one part is at most half of it
    runts = np.nonzero(spans < 0.5 * np.median(spans))[0]
    if len(runts):
        raise MeasureError(
            f"the period from {rises[runts[0]]:.9e} s is a runt of {spans[runts[0]]:.3e} s")

    highs = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return float(np.mean(highs / spans))


def read_wrdata(path, count):
    """Time and the values of count vectors from an ngspice wrdata file.

    Each row holds a time and value pair for every vector, as wrdata writes it
    without wr_singlescale and wr_vecnames.  The time columns must agree and
    rise strictly.  wrdata prints nine significant digits unless the deck sets
    numdgt, which can print two points of a long transient at the same time,
    so benches should use `set numdgt=15`.
    """
    path = Path(path)
    if not isinstance(count, (int, np.integer)) or count < 1:
        raise MeasureError(f"{path}: the vector count must be a positive integer, not {count!r}")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror or error})") from error

    rows = []
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise MeasureError(
                f"{path}, line {number}: {len(fields)} columns where {2 * count} are expected")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}, line {number}: not a number ({error})") from error
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}, line {number}: a value is not finite")
        rows.append(row)
        lines.append(number)
    if not rows:
        raise MeasureError(f"{path}: holds no data")

    data = np.array(rows)
    time = data[:, 0]
    for vector in range(1, count):
        if not np.array_equal(data[:, 2 * vector], time):
            raise MeasureError(f"{path}: the time column of vector {vector + 1} differs from the first")
    falling = np.nonzero(np.diff(time) <= 0)[0]
    if len(falling):
        raise MeasureError(
            f"{path}, line {lines[falling[0] + 1]}: time does not rise after {time[falling[0]]:.9e} s, "
            "print more digits with set numdgt")
    return time, [data[:, 2 * vector + 1] for vector in range(count)]


def largest_step(values):
    """Largest absolute difference between successive entries."""
    values = _sequence(values, "values", 2)
    return float(np.max(np.abs(np.diff(values))))


def band_overlap_pct(bottoms, tops):
    """Smallest overlap of adjacent bands, in percent of the lower band.

    Bands are given in code order, and band b + 1 must lie above band b.  For
    such a pair the overlap is 100 (top[b] - bottom[b + 1]) / (top[b] - bottom[b]),
    which is negative where the bands leave a gap.  A pair in which band b + 1
    does not rise above band b at both ends is a reversal of the code order.
    Its overlap is the smaller of the two end shifts, bottom[b + 1] - bottom[b]
    and top[b + 1] - top[b], in percent of band b, which is zero or negative.
    """
    bottoms = _sequence(bottoms, "bottoms", 1)
    tops = _sequence(tops, "tops", 1)
    if len(bottoms) != len(tops):
        raise MeasureError(f"{len(bottoms)} band bottoms against {len(tops)} tops")
    if len(bottoms) < 2:
        raise MeasureError("an overlap needs at least two bands")
    widths = tops - bottoms
    if np.any(widths <= 0):
        band = int(np.nonzero(widths <= 0)[0][0])
        raise MeasureError(f"band {band} has its top at or below its bottom")

    width = widths[:-1]
    overlap = 100 * (tops[:-1] - bottoms[1:]) / width
    shift = np.minimum(bottoms[1:] - bottoms[:-1], tops[1:] - tops[:-1])
    reversed_pair = shift <= 0
    overlap[reversed_pair] = 100 * shift[reversed_pair] / width[reversed_pair]
    return float(np.min(overlap))


def counts_between(fast_edges, slow_edges):
    """Number of fast edges in each interval [slow[k], slow[k + 1])."""
    fast = _edges(fast_edges, "fast edges", 0)
    slow = _edges(slow_edges, "slow edges", 2)
    return np.diff(np.searchsorted(fast, slow, side="left"))


def _correction_record(decisions, frequencies, delay, tolerance_hz, least_delay):
    """Checked decisions and cycle frequencies of an in-lock record."""
    decisions = _decisions(decisions)
    frequencies = _sequence(frequencies, "frequencies", 2)
    if len(decisions) != len(frequencies):
        raise MeasureError(f"{len(decisions)} decisions against {len(frequencies)} frequencies")
    if np.any(frequencies <= 0):
        raise MeasureError("frequencies must be positive")
    if not isinstance(delay, (int, np.integer)) or delay < least_delay:
        raise MeasureError(f"delay must be a whole number of cycles from {least_delay}, not {delay!r}")
    if not tolerance_hz >= 0:
        raise MeasureError(f"tolerance_hz must not be negative, not {tolerance_hz!r}")
    return decisions, frequencies


def correction_signs(decisions, frequencies, delay=1, tolerance_hz=0.0):
    """Number of corrections whose frequency change has the wrong sign.

    decisions[k] is the detector decision sampled on reference edge k (1 early,
    0 late) and frequencies[k] the mean DCO frequency over the reference cycle
    that follows it, from edge k to edge k + 1.  Decision k takes effect on
    edge k + delay, so its frequency change is
    frequencies[k + delay] - frequencies[k + delay - 1], from the cycle before
    it takes effect to the cycle after.  An early decision must lower the
    frequency and a late one must raise it.  A change within tolerance_hz of
    zero has no sign and is not counted.  Decisions whose change falls outside
    the record are not checked.
    """
    decisions, frequencies = _correction_record(decisions, frequencies, delay, tolerance_hz, 0)
    change = np.diff(frequencies)
    first = max(0, 1 - delay)
    last = len(frequencies) - 1 - delay
    if last < first:
        raise MeasureError(f"no decision has its change inside {len(frequencies)} cycles at delay {delay}")
    checked = decisions[first:last + 1]
    step = change[first + delay - 1:last + delay]
    wrong = np.where(checked == 1, step > tolerance_hz, step < -tolerance_hz)
    return int(np.count_nonzero(wrong))


def unshown_flips(decisions, frequencies, delay=1, tolerance_hz=0.0):
    """Number of decision changes whose frequency change does not move the right way by more
    than tolerance_hz.

    A changed decision swaps the proportional step's sign, so the frequency must move by about
    twice the step. A flat record, as a dead proportional path gives, fails every change.
    Changes whose frequency change falls outside the record are not checked.
    """
    decisions, frequencies = _correction_record(decisions, frequencies, delay, tolerance_hz, 1)
    change = np.diff(frequencies)
    unshown = 0
    for k in range(1, len(decisions)):
        if decisions[k] == decisions[k - 1] or k + delay - 1 >= len(change):
            continue
        step = change[k + delay - 1]
        unshown += int(not (step < -tolerance_hz if decisions[k] == 1 else step > tolerance_hz))
    return unshown


@dataclass(frozen=True)
class Settling:
    settled: bool
    worst_ps: float
    early_share: float
    settling_cycles: int | None


def settled(phase_errors_ps, decisions, tail, bound_ps):
    """Lock criterion of a settling run.

    Each reference cycle gives one phase error and one decision.  The run has
    settled when every |phase error| of the last tail cycles is within bound_ps
    and between 40% and 60% of the last tail decisions are early.  worst_ps is
    the largest |phase error| and early_share the early fraction, both over the
    tail.  settling_cycles is the first cycle from which every later error stays
    within bound_ps, or None if the last one does not.
    """
    errors = _sequence(phase_errors_ps, "phase errors", 1)
    decisions = _decisions(decisions)
    if len(errors) != len(decisions):
        raise MeasureError(f"{len(errors)} phase errors against {len(decisions)} decisions")
    if not isinstance(tail, (int, np.integer)) or not 1 <= tail <= len(errors):
        raise MeasureError(f"tail must be a count from 1 to {len(errors)}, not {tail!r}")
    if not bound_ps > 0:
        raise MeasureError(f"bound_ps must be positive, not {bound_ps!r}")

    size = np.abs(errors)
    worst = float(np.max(size[-tail:]))
    early_share = float(np.mean(decisions[-tail:]))
    outside = np.nonzero(size > bound_ps)[0]
    if len(outside) == 0:
        start = 0
    elif outside[-1] == len(errors) - 1:
        start = None
    else:
        start = int(outside[-1]) + 1
    flag = worst <= bound_ps and 0.4 <= early_share <= 0.6
    return Settling(flag, worst, early_share, start)


def phase_errors(ref_edges, fb_edges):
    """Time of each divided edge less that of its reference edge, in seconds.

    Each reference edge is paired with the nearest divided edge, which must lie
    within half the median reference period.  A divided edge inside that reach
    of the reference record that no reference edge claims is also an error,
    because it means a slipped or doubled edge.  A positive error means that
    the divided edge is late.
    """
    ref = _edges(ref_edges, "reference edges", 2)
    fb = _edges(fb_edges, "divided edges", 1)
    half = 0.5 * float(np.median(np.diff(ref)))

    index = np.searchsorted(fb, ref)
    before = np.clip(index - 1, 0, len(fb) - 1)
    after = np.clip(index, 0, len(fb) - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    errors = fb[nearest] - ref

    lost = np.nonzero(np.abs(errors) >= half)[0]
    if len(lost):
        raise MeasureError(
            f"reference edge {lost[0]} at {ref[lost[0]]:.9e} s has no divided edge within half a period")
    if np.any(np.diff(nearest) == 0):
        shared = int(np.nonzero(np.diff(nearest) == 0)[0][0])
        raise MeasureError(f"reference edges {shared} and {shared + 1} share one divided edge")
    inside = np.nonzero((fb > ref[0] - half) & (fb < ref[-1] + half))[0]
    spare = np.setdiff1d(inside, nearest)
    if len(spare):
        raise MeasureError(
            f"divided edge {spare[0]} at {fb[spare[0]]:.9e} s has no reference edge within half a period")
    return errors


def step_settling(errors_ps, step, window, band_ps, tail):
    """Cycles after a phase step until the running mean of the error settles.

    errors_ps holds one phase error a reference cycle and errors_ps[step] is the first
    one after the step. The lock point is the median of the last tail errors. Returns the
    count of cycles from step to the first cycle from which the mean of every later window
    of window cycles lies within band_ps of the lock point, and the lock point. A record
    that is still outside the band at its end, or that settles so late that fewer than
    tail running means follow before the end, fails.
    """
    errors = _sequence(errors_ps, "phase errors", 1)
    for name, value in (("window", window), ("tail", tail)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
            raise MeasureError(f"{name} must be a positive count, not {value!r}")
    if not (isinstance(band_ps, (int, float)) and np.isfinite(band_ps) and band_ps > 0):
        raise MeasureError(f"band_ps must be a positive number, not {band_ps!r}")
    if isinstance(step, bool) or not isinstance(step, (int, np.integer)) or step < 0:
        raise MeasureError(f"step must be a cycle index, not {step!r}")
    if len(errors) < step + window + tail:
        raise MeasureError(f"{len(errors)} errors leave fewer than {window + tail} after the step at {step}")

    lock_point = float(np.median(errors[-tail:]))
    means = np.convolve(errors, np.ones(window) / window, mode="valid")
    outside = np.nonzero(np.abs(means[step:] - lock_point) > band_ps)[0]
    if len(outside) and outside[-1] == len(means) - step - 1:
        raise MeasureError(f"the running mean ends {means[-1] - lock_point:+.3f} ps from the lock point, "
                           f"outside the {band_ps} ps band, so the record never settles")
    cycles = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if len(means) - step - cycles < tail:
        raise MeasureError(f"the record settles {cycles} cycles after the step, fewer than {tail} cycles "
                           "before its end, which is too late to tell")
    return cycles, lock_point
