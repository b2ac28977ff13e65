"""Slew and large-signal settling figures."""

import numpy as np

from .fit import RecordError
from .record import high_intervals, vector


def checked_trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise RecordError(f"time and values differ in shape ({time.shape} and {values.shape})")
    if time.size < 2:
        raise RecordError(f"trace has {time.size} points, needs at least 2")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise RecordError("trace holds NaN or infinite points")
    if np.any(np.diff(time) < 0):
        raise RecordError("time runs backwards")
    return time, values


def crossing(time, values, level: float, rising: bool, after: float) -> float:
    """Time of the first crossing of level in one direction, later than the time after."""
    time, values = checked_trace(time, values)
    above = values > level if rising else values < level
    candidates = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    if candidates.size == 0:
        direction = "rises" if rising else "falls"
        raise RecordError(f"trace never {direction} through {level:g} after {after:g} s")
    i = candidates[0]
    t0, t1 = time[i], time[i + 1]
    v0, v1 = values[i], values[i + 1]
    return float(max(t0 + (level - v0) * (t1 - t0) / (v1 - v0), after))


def slope_between(time, values, first_level: float, second_level: float, after: float = -np.inf) -> float:
    """Average slope from first_level to second_level, in volts a second.

    The edge runs from first_level towards second_level. Each level is taken at its first
    crossing in that direction, the first one after the time after, so a wrong-way excursion
    through first_level is not counted.
    """
    time, values = checked_trace(time, values)
    if first_level == second_level:
        raise RecordError("slope needs two different levels")
    rising = second_level > first_level
    start = crossing(time, values, first_level, rising, after)
    end = crossing(time, values, second_level, rising, start)
    if end <= start:
        raise RecordError(f"levels {first_level:g} and {second_level:g} are crossed at the same time")
    return (second_level - first_level) / (end - start)


def settled_fraction(time, values, start: float, end: float, band: float) -> float:
    """Fraction of start to end after which values stay within band of their value at end."""
    time, values = checked_trace(time, values)
    if not end > start:
        raise RecordError(f"phase from {start:g} to {end:g} s is empty")
    if start < time[0] or end > time[-1]:
        raise RecordError(f"phase from {start:g} to {end:g} s is outside the record")
    if band <= 0:
        raise RecordError("band must be positive")

    # take the phase with its ends interpolated
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    trace = np.interp(times, time, values)
    error = np.abs(trace - trace[-1])

    # interpolate the last exit from the band
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    t0, t1 = times[i], times[i + 1]
    e0, e1 = error[i], error[i + 1]
    settled = t0 + (e0 - band) * (t1 - t0) / (e0 - e1)
    return float((settled - start) / (end - start))


def phase_windows(record: dict, phase: str, early: str, after: float = -np.inf, least_width: float = 0.0,
                  guard: float = 0.0):
    """Start and end of each high interval of a phase that starts after a time.

    A window opens when phase rises and closes guard seconds before early falls inside it, which
    is when the plates on the virtual grounds open.
    """
    time = vector(record, "time")
    windows = []
    intervals = {}
    for name in (phase, early):
        level = vector(record, name)
        swing = np.max(level) - np.min(level)
        if swing <= 0:
            raise RecordError(f"{name} never switches")
        intervals[name] = high_intervals(time, level, np.min(level) + swing / 2)
    for rise, fall in intervals[phase]:
        if rise < after or fall - rise <= least_width:
            continue
        closes = [end for _, end in intervals[early] if rise < end <= fall]
        if not closes:
            raise RecordError(f"{early} does not fall inside the {phase} interval at {rise:g} s")
        if closes[-1] - guard <= rise:
            raise RecordError(f"the {phase} interval at {rise:g} s is shorter than the guard")
        windows.append((rise, closes[-1] - guard))
    if not windows:
        raise RecordError(f"no {phase} interval after {after:g} s")
    return windows


def worst_settled_fraction(record: dict, signals, windows, band: float):
    """Latest settled fraction over every window and signal, with its signal and window start."""
    if not signals:
        raise RecordError("no signals")
    time = vector(record, "time")
    worst = None
    for signal in signals:
        values = vector(record, signal)
        for start, end in windows:
            fraction = settled_fraction(time, values, start, end, band)
            if worst is None or fraction > worst[0]:
                worst = (fraction, signal, start)
    return worst
