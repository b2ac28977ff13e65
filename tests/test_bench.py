import numpy as np
import pytest

from sbq.bench import PERIOD, check_clock_low, ringdown_samples, step_time
from sbq.fit import RecordError


def biquad_record(swap_clock=False, step_period=6.75, periods=12):
    """A made-up record: vout steps by 10 mV each period, p2 while clk is low."""
    time = np.linspace(0, periods * PERIOD, periods * 400 + 1)
    late_half = (time % PERIOD) >= PERIOD / 2
    clk = np.where(late_half, 0.0, 1.8)
    p2 = np.where(late_half, 1.8, 0.0)
    if swap_clock:
        clk = 1.8 - clk
    vin = np.where(time >= step_period * PERIOD, 1.15, 0.65)
    vout = 0.9 + 0.01 * np.floor(time / PERIOD)
    return {"time": time, "v(clk)": clk, "v(xdut.p2)": p2, "v(vin)": vin, "v(vout)": vout}


def test_step_time_is_found():
    assert step_time(biquad_record()) == pytest.approx(6.75 * PERIOD, abs=PERIOD / 200)


def test_falling_input_is_no_step():
    record = biquad_record()
    record["v(vin)"] = record["v(vin)"][::-1]
    with pytest.raises(RecordError):
        step_time(record)


def test_samples_start_at_the_step_sample():
    samples = ringdown_samples(biquad_record())
    assert samples[0] == pytest.approx(0.97)
    assert len(samples) == 5


def test_swapped_clock_level_fails():
    with pytest.raises(RecordError, match="clk is high"):
        ringdown_samples(biquad_record(swap_clock=True))


def test_clock_check_counts_only_high_samples():
    record = biquad_record()
    check_clock_low(record, [0.75 * PERIOD, 1.75 * PERIOD])
    with pytest.raises(RecordError, match="1 of 2"):
        check_clock_low(record, [0.75 * PERIOD, 1.25 * PERIOD])
