from pathlib import Path

import numpy as np
import pytest

from sbq.fit import RecordError
from sbq.model import Capacitors
from sbq.noise import (BOLTZMANN, GRID_POINTS, SEQUENCES, Charges, OtaNoise, band_power, output_noise,
                       read_input_noise, resistor_ratio, sample_variance, simulate, transfers, white_psd,
                       wire_load)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
FS = 8000.0

# Ratios of the plan's table, with small top-plate loads
PLAN = Capacitors(c=1.1939, g=0.2113, d=1.25, f=1 / 12, i=0.1321, p1=0.001, p2=0.0013)


def write_record(path, frequency, density):
    with path.open("w") as handle:
        handle.write(" frequency         inoise_spectrum  \n")
        for f, d in zip(frequency, density):
            handle.write(f" {f:.10e}  {d:.10e} \n")
    return path


def test_white_sequence_through_first_order_recursion():
    # y[n] = a y[n-1] + x[n] has variance sigma^2 / (1 - a^2)
    a, variance = 0.95, 3e-9
    frequency = np.linspace(0, FS / 2, GRID_POINTS)
    transfer = 1 / (1 - a * np.exp(-2j * np.pi * frequency / FS))
    power = band_power(transfer, white_psd(variance, FS), frequency)
    assert power == pytest.approx(variance / (1 - a * a), rel=1e-4)


def test_flat_transfer_keeps_the_variance():
    frequency = np.linspace(0, FS / 2, GRID_POINTS)
    assert band_power(np.ones(frequency.size), white_psd(2.5e-9, FS), frequency) == pytest.approx(2.5e-9, rel=1e-9)


def test_input_transfer_is_the_bandpass():
    # with d g = 2 i the held input sees i (1 - z^-2) over the denominator
    k = Capacitors(c=1.2, g=2 * 0.13 / 1.25, d=1.25, f=0.08, i=0.13, p1=0.0, p2=0.0)
    frequency = np.linspace(1, FS / 2 - 1, 101)
    z1 = np.exp(-2j * np.pi * frequency / FS)
    expected = k.i * (1 - z1**2) / ((1 + k.f) - (2 + k.f - k.c * k.d) * z1 + z1**2)
    assert transfers(k, frequency, FS)["vh"] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("name", SEQUENCES)
def test_transfer_matches_time_domain(name):
    count = 8192
    impulse = np.zeros(count)
    impulse[0] = 1.0
    response = simulate(PLAN, {name: impulse}, count)
    assert abs(response[-1]) < 1e-12
    frequency = np.arange(count // 2 + 1) * FS / count
    expected = transfers(PLAN, frequency, FS)[name]
    measured = np.fft.rfft(response)
    assert np.max(np.abs(measured - expected)) < 1e-9 * np.max(np.abs(expected))


@pytest.mark.parametrize("tone", [300.0, 1633.0, 3100.0])
def test_slow_ota2_noise_reaches_its_three_samples_late(tone):
    # a slow sine at OTA2's input is read at the end of p1, a quarter period later and half a period later
    count = 6000
    n = np.arange(count)
    phase = 2 * np.pi * tone / FS
    feeds = {"a2": np.cos(phase * n), "m2": np.cos(phase * (n + 0.25)), "e2": np.cos(phase * (n + 0.5))}
    response = simulate(PLAN, feeds, count)[2000:]
    steady = np.column_stack([np.cos(phase * n[2000:]), np.sin(phase * n[2000:])])
    amplitude = np.hypot(*np.linalg.lstsq(steady, response, rcond=None)[0])
    assert amplitude == pytest.approx(abs(transfers(PLAN, [tone], FS)["slow2"][0]), rel=1e-6)

    # the samples taken as simultaneous would miss it
    together = abs(sum(transfers(PLAN, [tone], FS)[name][0] for name in ("a2", "e2", "m2")))
    assert together != pytest.approx(amplitude, rel=1e-3)


def test_white_power_equals_impulse_energy():
    count = 8192
    impulse = np.zeros(count)
    impulse[0] = 1.0
    frequency = np.linspace(0, FS / 2, GRID_POINTS)
    for name in SEQUENCES:
        energy = np.sum(simulate(PLAN, {name: impulse}, count) ** 2)
        power = band_power(transfers(PLAN, frequency, FS)[name], white_psd(1.0, FS), frequency)
        assert power == pytest.approx(energy, rel=1e-5), name


def test_random_run_matches_integral():
    rng = np.random.default_rng(7)
    count = 200000
    sigma = 1e-4
    output = simulate(PLAN, {"u1": sigma * rng.standard_normal(count)}, count)[1000:]
    frequency = np.linspace(0, FS / 2, GRID_POINTS)
    power = band_power(transfers(PLAN, frequency, FS)["u1"], white_psd(sigma**2, FS), frequency)
    assert np.var(output) == pytest.approx(power, rel=0.05)


def quiet_ota():
    frequency = np.array([1.0, 1e8])
    return OtaNoise(frequency=frequency, psd=np.full(2, 1e-40))


def test_ktc_of_cc_alone():
    # q1 alone: 2kT CC / CA^2 a period, white, through -d / D
    temperature = 300.0
    charges = Charges(ca=6e-12, cb=6e-12, cc=7e-12, cd=7.5e-12, cf=0.5e-12, vh=2e-12)
    powers = output_noise(PLAN, charges, temperature, quiet_ota(), quiet_ota(), 1e6, 1e6, FS)
    count = 8192
    impulse = np.zeros(count)
    impulse[0] = 1.0
    energy = np.sum(simulate(PLAN, {"u1": impulse}, count) ** 2)
    expected = 2 * BOLTZMANN * temperature * charges.cc / charges.ca**2 * energy
    assert powers["ktc_cc"] == pytest.approx(expected, rel=1e-5)
    assert powers["ota1"] < 1e-20 and powers["ota2"] < 1e-20


def test_read_of_the_ota2_sample_counts_once():
    # a white m2 alone reaches the read output with gain (1 + i), so its power is the sample variance
    frequency = np.linspace(0, FS / 2, GRID_POINTS)
    h = transfers(PLAN, frequency, FS)
    variance = 4e-15 * np.pi / 2 * 0.4 * 1e6
    assert band_power(h["m2"], white_psd(variance, FS), frequency) == pytest.approx(
        (1 + PLAN.i) ** 2 * variance, rel=1e-9)


def test_wideband_variance_of_a_flat_density(tmp_path):
    # a flat density S through one pole at fc, from fs/2 up: S fc (atan(top / fc) - atan(fs / 2 / fc))
    frequency = np.logspace(0, 8, 161)
    density = np.full(frequency.size, 50e-9)
    ota = read_input_noise(write_record(tmp_path / "noise.dat", frequency, density))
    feedback, gbw = 0.4, 0.75e6
    corner = feedback * gbw
    expected = 50e-9**2 * corner * (np.arctan(1e8 / corner) - np.arctan(FS / 2 / corner))
    assert sample_variance(ota, feedback, gbw, FS) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(50e-9**2 * np.pi / 2 * corner, rel=0.02)


def test_wideband_variance_needs_the_loop_inside_the_record(tmp_path):
    frequency = np.logspace(0, 7, 141)
    ota = read_input_noise(write_record(tmp_path / "noise.dat", frequency, np.full(frequency.size, 50e-9)))
    with pytest.raises(RecordError, match="closed-loop bandwidth"):
        sample_variance(ota, 0.4, 5e6, FS)


def test_density_interpolates_on_log_scales(tmp_path):
    frequency = np.logspace(0, 8, 161)
    density = 40e-9 * np.sqrt(1 + 1e5 / frequency)
    ota = read_input_noise(write_record(tmp_path / "noise.dat", frequency, density))
    assert ota.on([1e3])[0] == pytest.approx((40e-9) ** 2 * 101, rel=1e-6)
    assert ota.on([1333.0])[0] == pytest.approx((40e-9) ** 2 * (1 + 1e5 / 1333.0), rel=0.01)
    assert list(ota.on([0.5, 2e8])) == [0.0, 0.0]


def garbled_record(tmp_path, line, text):
    frequency = np.logspace(0, 8, 161)
    path = write_record(tmp_path / "noise.dat", frequency, np.full(frequency.size, 50e-9))
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("line, text", [
    (100, " 1.0000000000e+05  5.6568542495e-0?"),
    (50, " 1.0000000000e+05"),
    (0, " frequency onoise"),
])
def test_garbled_noise_records_fail(tmp_path, line, text):
    with pytest.raises(RecordError):
        read_input_noise(garbled_record(tmp_path, line, text))


def test_noise_record_that_stops_short_fails(tmp_path):
    frequency = np.logspace(0, 4, 81)
    path = write_record(tmp_path / "noise.dat", frequency, np.full(frequency.size, 50e-9))
    with pytest.raises(RecordError, match="spans"):
        read_input_noise(path)


@pytest.mark.parametrize("name", ["missing_noise.dat", "garbled.dat", "empty.dat"])
def test_bad_noise_records_fail(name):
    with pytest.raises(RecordError):
        read_input_noise(CASES / name)


def test_noise_record_without_density_fails(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency onoise_spectrum\n" + "".join(f" {f:.6e} 1e-7\n" for f in np.logspace(0, 8, 50)))
    with pytest.raises(RecordError, match="inoise_spectrum"):
        read_input_noise(path)


def test_zero_density_fails(tmp_path):
    frequency = np.logspace(0, 8, 161)
    density = np.full(frequency.size, 40e-9)
    density[20] = 0.0
    with pytest.raises(RecordError, match="not positive"):
        read_input_noise(write_record(tmp_path / "noise.dat", frequency, density))


def test_resistor_at_4ktr():
    resistance, temperature = 12.1e3, 300.15
    density = np.sqrt(4 * BOLTZMANN * temperature * resistance)
    assert resistor_ratio(density, resistance, temperature) == pytest.approx(1.0)
    assert resistor_ratio(density / np.sqrt(2), resistance, temperature) == pytest.approx(0.5)


def test_wire_load_on_the_held_input():
    assert wire_load((ROOT / "cells" / "sbq_biquad.spice").read_text(), "sbq_biquad", "vh") == pytest.approx(50e-15)
