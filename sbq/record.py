"""Reading ngspice records and sampling them once a clock period."""

from pathlib import Path

import numpy as np

from .fit import RecordError


def read_wrdata(path) -> dict:
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path}: record is empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: unparsed line {line!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: record holds NaN or infinite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def vector(record: dict, name: str) -> np.ndarray:
    try:
        return record[name.lower()]
    except KeyError:
        raise RecordError(f"record has no vector {name}") from None


def high_intervals(time, phase, threshold: float):
    """Start and end times of each interval where phase is above threshold."""
    above = np.asarray(phase) > threshold
    edges = np.nonzero(np.diff(above.astype(int)))[0]
    crossings = []
    for index in edges:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = phase[index], phase[index + 1]
        crossings.append((t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), bool(above[index + 1])))
    intervals = []
    start = None
    for t, rising in crossings:
        if rising:
            start = t
        elif start is not None:
            intervals.append((start, t))
            start = None
    return intervals


def sample_in_phase(record: dict, signal: str, phase: str, after: float = 0.0, least_width: float = 0.0):
    """Signal sampled at the middle of each high interval of phase that starts after a time.

    Returns the sample times and values. Each interval must be wider than
    least_width, so a glitch is never taken for a phase.
    """
    time = vector(record, "time")
    clock = vector(record, phase)
    values = vector(record, signal)
    swing = np.max(clock) - np.min(clock)
    if swing <= 0:
        raise RecordError(f"{phase} never switches")
    intervals = high_intervals(time, clock, np.min(clock) + swing / 2)
    middles = [(a + b) / 2 for a, b in intervals if a >= after and b - a > least_width]
    if not middles:
        raise RecordError(f"no {phase} interval after {after:g} s")
    middles = np.array(middles)
    return middles, np.interp(middles, time, values)


def first_crossing(record: dict, signal: str, level: float) -> float:
    """Time at which signal first crosses level, in either direction."""
    time = vector(record, "time")
    values = vector(record, signal) - level
    sign = np.sign(values)
    changes = np.nonzero(sign[1:] * sign[:-1] < 0)[0]
    if changes.size == 0:
        raise RecordError(f"{signal} never crosses {level:g}")
    i = changes[0]
    return float(time[i] - values[i] * (time[i + 1] - time[i]) / (values[i + 1] - values[i]))
