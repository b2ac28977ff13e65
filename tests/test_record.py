from pathlib import Path

import numpy as np
import pytest

from sbq.fit import RecordError
from sbq.record import first_crossing, read_wrdata, sample_in_phase

CASES = Path(__file__).parent / "cases"


def clock_record(tmp_path, periods=4, period=125e-6):
    time = np.linspace(0, periods * period, 4001)
    phase = (time % period) >= period / 2
    p2 = np.where(phase, 1.8, 0.0)
    vout = 0.9 + 0.01 * np.floor(time / period)
    path = tmp_path / "clock.dat"
    with path.open("w") as handle:
        handle.write("time v(vout) v(xdut.p2)\n")
        for row in zip(time, vout, p2):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return path


def test_samples_fall_in_the_middle_of_p2(tmp_path):
    record = read_wrdata(clock_record(tmp_path))
    times, values = sample_in_phase(record, "v(vout)", "v(xdut.p2)")
    assert times == pytest.approx([(n + 0.75) * 125e-6 for n in range(4)], abs=0.1e-6)
    assert values == pytest.approx([0.90, 0.91, 0.92, 0.93])


def test_samples_after_a_time(tmp_path):
    record = read_wrdata(clock_record(tmp_path))
    times, _ = sample_in_phase(record, "v(vout)", "v(xdut.p2)", after=200e-6)
    assert len(times) == 2


def test_glitch_is_not_a_phase():
    time = np.linspace(0, 250e-6, 2501)
    p2 = np.where((time % 125e-6) >= 62.5e-6, 1.8, 0.0)
    p2[100:102] = 1.8
    record = {"time": time, "v(vout)": np.full(time.size, 0.9), "v(p2)": p2}
    times, _ = sample_in_phase(record, "v(vout)", "v(p2)", least_width=1e-6)
    assert times == pytest.approx([93.75e-6, 218.75e-6], abs=0.2e-6)


def test_missing_vector_fails(tmp_path):
    record = read_wrdata(clock_record(tmp_path))
    with pytest.raises(RecordError, match="no vector"):
        sample_in_phase(record, "v(v1)", "v(xdut.p2)")


def test_crossing_is_interpolated(tmp_path):
    record = read_wrdata(clock_record(tmp_path))
    assert first_crossing(record, "v(xdut.p2)", 0.9) == pytest.approx(62.5e-6, abs=0.1e-6)


@pytest.mark.parametrize("name", ["garbled.dat", "empty.dat", "short_row.dat", "nan.dat", "backwards.dat", "missing.dat"])
def test_bad_records_fail(name):
    with pytest.raises(RecordError):
        read_wrdata(CASES / name)
