import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from sbq.fit import RecordError
from sbq.record import read_wrdata
from sbq.settling import phase_windows, settled_fraction, slope_between, worst_settled_fraction

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PERIOD = 125e-6


def falling_edge():
    # A wrong-way jump of 0.5 V, then a fall at 0.06 V/us to 0.4 V below agnd
    time = np.linspace(0, 40e-6, 4001)
    rise = 0.9 + 0.5 * np.clip(time / 2e-6, 0, 1)
    fall = 1.4 - 0.06e6 * (time - 2e-6)
    return time, np.where(time < 2e-6, rise, np.maximum(fall, 0.5))


def test_slope_of_a_known_ramp():
    time = np.linspace(0, 10e-6, 1001)
    values = 0.9 + 0.12e6 * time
    slope = slope_between(time, values, 0.98, 1.22)
    print(f"rising slope {slope * 1e-6:.4f} V/us", flush=True)
    assert slope == pytest.approx(0.12e6, rel=1e-6)


def test_falling_slope_skips_the_wrong_way_jump():
    time, values = falling_edge()
    slope = slope_between(time, values, 0.82, 0.58)
    print(f"falling slope {slope * 1e-6:.4f} V/us", flush=True)
    assert slope == pytest.approx(-0.06e6, rel=1e-6)


def test_slope_catches_a_factor_of_two():
    time = np.linspace(0, 10e-6, 1001)
    slope = slope_between(time, 0.9 + 0.06e6 * time, 0.98, 1.22)
    assert not 0.9 * 0.12e6 < slope < 1.1 * 0.12e6
    assert slope == pytest.approx(0.06e6, rel=1e-6)


def test_swapped_edge_fails():
    time, values = falling_edge()
    with pytest.raises(RecordError, match="never rises through 1.5"):
        slope_between(time, values, 1.0, 1.5)


def test_level_crossed_before_the_start_is_not_taken():
    time, values = falling_edge()
    with pytest.raises(RecordError, match="never falls"):
        slope_between(time, values, 0.82, 0.58, after=20e-6)


@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.9, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.9, 1.0, 1.1]),
    ([0.0, 1.0], [0.9, 1.0, 1.1]),
])
def test_garbled_trace_fails(time, values):
    with pytest.raises(RecordError):
        slope_between(time, values, 0.92, 0.98)


def test_equal_levels_fail():
    with pytest.raises(RecordError, match="two different levels"):
        slope_between([0.0, 1.0], [0.0, 1.0], 0.5, 0.5)


def settling_fraction(tau, start, end, band=1e-3, amplitude=0.1):
    """Known answer for a decay that begins at zero, seen from start to end."""
    settled = tau * np.log(amplitude / (band + amplitude * np.exp(-end / tau)))
    return (settled - start) / (end - start)


def decay(tau, start=0.0, end=62.5e-6, step=0.05e-6, amplitude=0.1):
    time = np.arange(start, end + step / 2, step)
    return time, 0.9 + amplitude * np.exp(-(time - start) / tau)


def test_settled_fraction_of_an_exponential():
    # 0.1 V decays to 1 mV of its end value after tau ln(100 / (1 - 100 e^(-T/tau))), about 4.605 tau
    time, values = decay(5e-6)
    fraction = settled_fraction(time, values, 0.0, 62.5e-6, 1e-3)
    print(f"settled fraction {fraction:.4f}", flush=True)
    assert fraction == pytest.approx(settling_fraction(5e-6, 0.0, 62.5e-6), abs=1e-3)
    assert fraction == pytest.approx(0.368, abs=0.002)


def test_settled_fraction_follows_tau():
    time, values = decay(10e-6)
    fraction = settled_fraction(time, values, 0.0, 62.5e-6, 1e-3)
    assert fraction == pytest.approx(settling_fraction(10e-6, 0.0, 62.5e-6), abs=1e-3)
    assert fraction == pytest.approx(0.709, abs=0.002)


def test_band_is_around_the_end_value_not_the_start():
    # A signal that sits 50 mV off and steps to its end value late has not settled early
    time = np.linspace(0, 62.5e-6, 1251)
    values = np.where(time < 50e-6, 0.95, 0.9)
    assert settled_fraction(time, values, 0.0, 62.5e-6, 1e-3) == pytest.approx(0.8, abs=1e-3)


def test_settled_from_the_start():
    time = np.linspace(0, 62.5e-6, 101)
    assert settled_fraction(time, np.full(101, 0.9), 0.0, 62.5e-6, 1e-3) == 0.0


@pytest.mark.parametrize("start, end, band", [(10e-6, 10e-6, 1e-3), (0.0, 70e-6, 1e-3), (0.0, 62.5e-6, 0.0)])
def test_bad_phase_fails(start, end, band):
    time, values = decay(5e-6)
    with pytest.raises(RecordError):
        settled_fraction(time, values, start, end, band)


def clocked_record(periods=4, step=0.25e-6):
    """p1 in the first half of each period, p1e 5 ns ahead of it, vg1 and vg2 kicked at each p1."""
    time = np.arange(0, periods * PERIOD + step / 2, step)
    phase = time % PERIOD
    p1 = np.where((phase > 0.2e-6) & (phase < PERIOD / 2 - 0.2e-6), 1.8, 0.0)
    p1e = np.where((phase > 0.1e-6) & (phase < PERIOD / 2 - 0.3e-6), 1.8, 0.0)
    since = np.where(phase < PERIOD / 2, phase, PERIOD / 2)
    vg1 = 0.9 + 0.1 * np.exp(-since / 5e-6)
    vg2 = 0.9 + 0.1 * np.exp(-since / 8e-6)
    return {"time": time, "v(p1)": p1, "v(p1e)": p1e, "v(vg1)": vg1, "v(vg2)": vg2}


def test_windows_run_from_p1_to_the_fall_of_p1e():
    windows = phase_windows(clocked_record(), "v(p1)", "v(p1e)", after=PERIOD * 0.75)
    assert len(windows) == 3
    assert windows[0][0] == pytest.approx(PERIOD + 0.2e-6, abs=0.15e-6)
    assert windows[0][1] == pytest.approx(PERIOD * 1.5 - 0.3e-6, abs=0.15e-6)


def test_windows_close_a_guard_ahead_of_p1e():
    plain = phase_windows(clocked_record(), "v(p1)", "v(p1e)")
    guarded = phase_windows(clocked_record(), "v(p1)", "v(p1e)", guard=2e-9)
    assert [end - guarded_end for (_, end), (_, guarded_end) in zip(plain, guarded)] == pytest.approx([2e-9] * 4)


def test_kick_at_the_end_is_left_out_by_the_guard():
    # A 3 mV kick in the last 1 ns before p1e falls would make the whole phase count as unsettled
    record = clocked_record()
    time = record["time"]
    windows = phase_windows(record, "v(p1)", "v(p1e)")
    end = windows[0][1]
    fine = np.sort(np.concatenate([time, end - np.array([3e-9, 2e-9, 1e-9, 0.5e-9])]))
    values = np.interp(fine, time, record["v(vg1)"]) + np.where((fine > end - 1e-9) & (fine <= end), 3e-3, 0.0)
    kicked = {name: np.interp(fine, time, trace) for name, trace in record.items()}
    kicked["time"] = fine
    kicked["v(vg1)"] = values
    plain = worst_settled_fraction(kicked, ["v(vg1)"], phase_windows(kicked, "v(p1)", "v(p1e)")[:1], 1e-3)[0]
    guarded = worst_settled_fraction(kicked, ["v(vg1)"], phase_windows(kicked, "v(p1)", "v(p1e)", guard=2e-9)[:1],
                                     1e-3)[0]
    assert plain > 0.99
    assert guarded == pytest.approx(settling_fraction(5e-6, 0.2e-6, PERIOD / 2 - 0.3e-6), abs=2e-3)


def test_worst_is_the_slower_signal_in_both_orders():
    record = clocked_record()
    windows = phase_windows(record, "v(p1)", "v(p1e)")
    for signals in (["v(vg1)", "v(vg2)"], ["v(vg2)", "v(vg1)"]):
        fraction, signal, _ = worst_settled_fraction(record, signals, windows, 1e-3)
        print(f"{signals}: worst {signal} at {fraction:.3f}", flush=True)
        assert signal == "v(vg2)"
        assert fraction == pytest.approx(settling_fraction(8e-6, 0.2e-6, PERIOD / 2 - 0.3e-6), abs=2e-3)


def test_worst_is_the_later_phase_in_both_orders():
    record = clocked_record()
    time = record["time"]
    slow = (time > PERIOD) & (time < 1.5 * PERIOD)
    for late in (False, True):
        values = record["v(vg1)"].copy()
        region = slow if late else (time < 0.5 * PERIOD)
        values[region] = 0.9 + 0.1 * np.exp(-(time[region] % PERIOD) / 10e-6)
        record["v(kicked)"] = values
        windows = phase_windows(record, "v(p1)", "v(p1e)")
        fraction, _, start = worst_settled_fraction(record, ["v(kicked)"], windows, 1e-3)
        assert start == pytest.approx(windows[1][0] if late else windows[0][0])
        assert fraction == pytest.approx(settling_fraction(10e-6, 0.2e-6, PERIOD / 2 - 0.3e-6), abs=2e-3)


def test_phase_that_never_switches_fails():
    record = clocked_record()
    record["v(p1)"] = np.zeros_like(record["time"])
    with pytest.raises(RecordError, match="never switches"):
        phase_windows(record, "v(p1)", "v(p1e)")


def test_missing_ground_fails():
    record = clocked_record()
    windows = phase_windows(record, "v(p1)", "v(p1e)")
    with pytest.raises(RecordError, match="no vector"):
        worst_settled_fraction(record, ["v(vg1)", "v(xdut.xint2.vg)"], windows, 1e-3)


def test_no_phase_after_the_step_fails():
    with pytest.raises(RecordError, match="no v\\(p1\\) interval"):
        phase_windows(clocked_record(), "v(p1)", "v(p1e)", after=10 * PERIOD)


@pytest.mark.parametrize("name", ["garbled.dat", "empty.dat", "nan.dat", "missing.dat"])
def test_bad_records_fail(name):
    with pytest.raises(RecordError):
        record = read_wrdata(CASES / name)
        phase_windows(record, "v(xdut.p1)", "v(xdut.p1e)")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("path, record", [("benches/settling_post.py", "settling.dat"),
                                          ("benches/blocks/ota_slew_post.py", "slew.dat")])
@pytest.mark.parametrize("case", [None, "garbled.dat", "empty.dat"])
def test_post_scripts_fail_on_a_bad_record(tmp_path, monkeypatch, capsys, path, record, case):
    if case:
        shutil.copy(CASES / case, tmp_path / record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert load(Path(path).stem, path).main() == 1
    error = capsys.readouterr().err
    print(error, flush=True)
    assert record in error


def test_slew_post_reads_each_edge(tmp_path, monkeypatch, capsys):
    # Rising at 0.12 V/us from agnd, falling at 0.06 V/us after a wrong-way jump of 0.5 V
    time = np.linspace(0, 40e-6, 8001)
    after = np.clip(time - 10e-6, 0, None)
    agnd = np.full(time.size, 0.9)
    rise = np.minimum(0.9 + 0.12e6 * after, 1.8)
    fall = np.where(after < 2e-6, 0.9 + 0.25e6 * after, np.maximum(1.4 - 0.06e6 * (after - 2e-6), 0.1))
    source = np.where(time < 10e-6, -1.6, 3.4)
    columns = {"time": time, "v(agnd_source)": agnd, "v(source_fall)": source, "v(v1_rise)": rise,
               "v(v1_fall)": fall, "v(xint_rise.vg)": agnd - 0.3, "v(xint_fall.vg)": agnd + 0.28,
               "v(agnd_rise)": agnd, "v(agnd_fall)": agnd}
    with (tmp_path / "slew.dat").open("w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert load("ota_slew_post", "benches/blocks/ota_slew_post.py").main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(figures, flush=True)
    assert float(figures["slew_rise_v_per_us"]) == pytest.approx(0.12, rel=1e-3)
    assert float(figures["slew_fall_v_per_us"]) == pytest.approx(0.06, rel=1e-3)
    assert float(figures["vg_offset_rise_mv"]) == pytest.approx(300, abs=0.5)
    assert float(figures["vg_offset_fall_mv"]) == pytest.approx(280, abs=0.5)
