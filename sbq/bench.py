"""Conventions shared by the transient benches."""

import numpy as np

from .figures import settle_cycles
from .fit import RecordError
from .record import sample_in_phase, vector

FS = 8000.0
PERIOD = 1.0 / FS

# A p2 interval narrower than this is a glitch, not a phase
LEAST_PHASE = 0.3 * PERIOD


def step_time(record: dict, signal: str = "v(vin)") -> float:
    """Time of the input step, at the middle of the swing of the input."""
    time = vector(record, "time")
    values = vector(record, signal)
    middle = (np.max(values) + np.min(values)) / 2
    above = values > middle
    if above[0] or not above[-1]:
        raise RecordError(f"{signal} holds no rising step")
    return float(time[np.argmax(above)])


def check_clock_low(record: dict, times, clock: str = "v(clk)") -> None:
    """Every p2 sample must fall while clk is low."""
    time = vector(record, "time")
    level = vector(record, clock)
    middle = (np.max(level) + np.min(level)) / 2
    high = np.interp(times, time, level) > middle
    if np.any(high):
        raise RecordError(f"{int(np.sum(high))} of {len(times)} p2 samples fall while clk is high")


def ringdown_record(record: dict, phase: str = "v(xdut.p2)", signal: str = "v(vout)"):
    """Times and values of vout once a period in p2, from the step sample on."""
    times, samples = sample_in_phase(record, signal, phase, after=step_time(record), least_width=LEAST_PHASE)
    check_clock_low(record, times)
    return times, samples


def ringdown_samples(record: dict, phase: str = "v(xdut.p2)", signal: str = "v(vout)"):
    """vout once a period in p2, from the step sample on."""
    return ringdown_record(record, phase, signal)[1]


def settling_after(record: dict, after: float, band: float, final_limit: float):
    """v1 and vout once a period in p2 after a time, agnd at those samples, and the periods to settle."""
    outputs = []
    for signal in ("v(xdut.v1)", "v(vout)"):
        times, values = sample_in_phase(record, signal, "v(xdut.p2)", after=after, least_width=LEAST_PHASE)
        outputs.append(values)
    centre = np.interp(times, vector(record, "time"), vector(record, "v(agnd)"))
    return outputs, centre, settle_cycles(outputs, centre, band, final_limit=final_limit)


def print_settling(outputs, centre, name: str, cycles: int) -> None:
    print(f"periods_recorded = {len(outputs[0])}")
    print(f"v1_final_offset_mv = {1e3 * abs(np.mean(outputs[0][-4:]) - np.mean(centre[-4:])):.3f}")
    print(f"vout_final_offset_mv = {1e3 * abs(np.mean(outputs[1][-4:]) - np.mean(centre[-4:])):.3f}")
    print(f"{name} = {cycles}")
