from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from sbq.fit import RecordError, fit_ringdown, poles_from_coefficients
from sbq.model import (Amplifier, Capacitors, ModelParameters, capacitor_ratios, charge_matrix, mim_constants,
                       ota_parameters, read_ota_record, rebuilt_response, run_model)
from sbq.record import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FS = 8000.0

# Ratios of the plan that realise the specification's H(z)
F = 1 / 0.9229 - 1
CD = 2 + F - 0.5455 * (1 + F)
D = 1.25
I = 0.1219 * (1 + F)
PLAN = Capacitors(c=CD / D, g=2 * I / D, d=D, f=F, i=I, p1=0.0, p2=0.0)

IDEAL = Amplifier(gain=1e12, gbw_hz=1e12, unity_hz=1e12)
GAP = 0.1e-6
SETTLE = 0.5 / FS - GAP


def parameters(capacitors=PLAN, ota1=IDEAL, ota2=IDEAL, gap=GAP):
    return ModelParameters(capacitors, ota1, ota2, gap)


def ringdown(model, folder, count=48, step=7):
    reset = (np.arange(step + count) < 3).astype(int)
    vh = np.where(np.arange(step + count) >= step, 0.25, -0.25)
    v1, vout = run_model(model, reset, vh, np.zeros(vh.size), folder)
    return v1[step:], vout[step:]


def closed_form(capacitors):
    # Poles of (1 + f) z^2 - (2 + f - cd) z + 1
    k = capacitors
    return poles_from_coefficients((2 + k.f - k.c * k.d) / (1 + k.f), -1 / (1 + k.f), FS)[2:]


def test_ideal_model_rings_at_the_plan_f0_and_q(tmp_path):
    print("model: ideal OTAs, plan ratios")
    _, vout = ringdown(parameters(), tmp_path)
    fit = fit_ringdown(vout, FS)
    assert fit.f0_hz == pytest.approx(1633.47, abs=0.02)
    assert fit.q == pytest.approx(15.998, abs=0.003)
    assert (fit.f0_hz, fit.q) == pytest.approx(closed_form(PLAN), rel=1e-6)


def test_ideal_model_step_sample_has_the_numerator_gain(tmp_path):
    # A 0.5 V step gives 0.1219 * 0.5 at the step sample and v1 = -g * 0.5
    v1, vout = ringdown(parameters(), tmp_path)
    assert vout[0] == pytest.approx(0.1219 * 0.5, rel=1e-6)
    assert v1[0] == pytest.approx(-PLAN.g * 0.5, rel=1e-9)


def test_lower_gain_lowers_q_as_the_charge_equations_give(tmp_path):
    _, ideal = ringdown(parameters(), tmp_path)
    reference = fit_ringdown(ideal, FS)
    for gain_db, q_drop, f0_drop in ((70, 1.0, 0.06), (60, 3.0, 0.2)):
        print(f"model: OTAs at {gain_db} dB")
        amplifier = Amplifier(gain=10 ** (gain_db / 20), gbw_hz=1e12, unity_hz=1e12)
        _, vout = ringdown(parameters(ota1=amplifier, ota2=amplifier), tmp_path)
        fit = fit_ringdown(vout, FS)
        assert 100 * (1 - fit.q / reference.q) == pytest.approx(q_drop, abs=0.1)
        assert 100 * (1 - fit.f0_hz / reference.f0_hz) == pytest.approx(f0_drop, abs=0.02)

        # the same poles as the state matrix of the charge equations
        z = np.linalg.eigvals(charge_matrix(PLAN, amplifier.gain, amplifier.gain))
        z = z[np.argmax(z.imag)]
        assert fit.f0_hz == pytest.approx(np.angle(z) * FS / (2 * np.pi), rel=1e-7)
        assert fit.q == pytest.approx(abs(np.log(z)) / (-2 * np.log(abs(z))), rel=1e-6)


def test_each_gain_acts_in_its_own_integrator(tmp_path):
    # The two Q values differ by 0.06 %, so a swap of the gains misses the tolerance
    slow = Amplifier(gain=1000.0, gbw_hz=1e12, unity_hz=1e12)
    _, first = ringdown(parameters(ota1=slow), tmp_path)
    _, second = ringdown(parameters(ota2=slow), tmp_path)
    q_first, q_second = fit_ringdown(first, FS).q, fit_ringdown(second, FS).q
    for q, ota1, ota2 in ((q_first, slow.gain, 1e12), (q_second, 1e12, slow.gain)):
        z = np.linalg.eigvals(charge_matrix(PLAN, ota1, ota2))
        z = z[np.argmax(z.imag)]
        assert q == pytest.approx(abs(np.log(z)) / (-2 * np.log(abs(z))), rel=1e-6)
    assert abs(q_first / q_second - 1) > 1e-4


def test_settling_leaves_the_single_pole_error(tmp_path):
    # OTA1 slow enough to leave exp(-2 pi GBW beta1 t) of each step unsettled
    beta1 = 1 / (1 + PLAN.c + PLAN.g)
    gbw = 1.0 / (2 * np.pi * beta1 * SETTLE)
    v1, _ = ringdown(parameters(ota1=Amplifier(gain=1e12, gbw_hz=gbw, unity_hz=1e12)), tmp_path)
    assert v1[0] == pytest.approx(-PLAN.g * 0.5 * (1 - np.exp(-1)), rel=1e-6)


def test_model_refuses_unset_parameters(tmp_path):
    with pytest.raises(RecordError, match="not set"):
        ringdown(parameters(ota1=Amplifier(gain=0.0, gbw_hz=1e6, unity_hz=1e6)), tmp_path)


def test_capacitor_ratios_of_the_arrays():
    netlist = "\n".join((ROOT / "cells" / name).read_text() for name in ("sbq_cap_int1.spice", "sbq_cap_int2.spice"))
    plain = capacitor_ratios(netlist, 0.0, 2e-15)
    unit = 16.43 ** 2
    assert plain.d == pytest.approx(15 / 12, rel=1e-12)
    assert plain.f == pytest.approx(1 / 12, rel=1e-12)
    assert plain.c == pytest.approx((14 + 9.06 * 9.61 / unit) / 12, rel=1e-12)
    assert plain.i == pytest.approx((1 + 12.23 * 12.84 / unit) / 12, rel=1e-12)
    assert plain.g == pytest.approx((2 + 11.81 * 12.17 / unit) / 12, rel=1e-12)

    # top-plate wire loads, 2 fF on each capacitor, over CA and CB
    assert plain.p1 == pytest.approx(6e-15 / (12 * unit * 2e-15), rel=1e-9)
    assert plain.p2 == pytest.approx(8e-15 / (12 * unit * 2e-15), rel=1e-9)

    # the kit's dw enlarges the fractional units less than the whole ones
    widened = capacitor_ratios(netlist, 0.15, 2e-15)
    assert widened.c == pytest.approx((14 + 9.21 * 9.76 / 16.58 ** 2) / 12, rel=1e-12)
    assert widened.d == pytest.approx(plain.d, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("caps_missing_ends.spice", "no .ends"),
    ("caps_multiplier.spice", "no multiplier"),
    ("caps_crossed_unit.spice", "joins"),
])
def test_garbled_netlists_fail(case, message):
    with pytest.raises(RecordError, match=message):
        capacitor_ratios((CASES / case).read_text(), 0.15, 2e-15)


def test_netlist_without_the_arrays_fails():
    with pytest.raises(RecordError, match="no subcircuit sbq_cap_int1"):
        capacitor_ratios((ROOT / "cells" / "sbq_ota.spice").read_text(), 0.15, 2e-15)
    with pytest.raises(RecordError, match="no subcircuit"):
        capacitor_ratios("", 0.15, 2e-15)


def test_mim_constants_from_two_units():
    ca, dw = 2.05e-15, 0.12
    small, large = ca * (10 + dw) ** 2, ca * (20 + dw) ** 2
    assert mim_constants(small, large, 10.0, 20.0) == pytest.approx((dw, ca), rel=1e-9)
    with pytest.raises(RecordError):
        mim_constants(large, small, 10.0, 20.0)


def two_pole_record(path, gain_db, first_pole, second_pole):
    frequency = np.logspace(-2, 8, 201)
    gain = 10 ** (gain_db / 20) / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
    with open(path, "w") as record:
        record.write("frequency gain_db\n")
        for f, g in zip(frequency, gain):
            record.write(f"{f:.9e} {20 * np.log10(abs(g)):.9e}\n")
    return lambda f: abs(10 ** (gain_db / 20) / ((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole))) - 1


def test_ota_parameters_from_a_known_record(tmp_path):
    magnitude = two_pole_record(tmp_path / "ota.dat", 90.0, 23.0, 4e6)
    unity = brentq(magnitude, 1e3, 1e8)
    amplifier = read_ota_record(tmp_path / "ota.dat")
    assert 20 * np.log10(amplifier.gain) == pytest.approx(90.0, abs=0.01)
    assert amplifier.gbw_hz == pytest.approx(unity, rel=0.005)
    assert amplifier.gbw_hz == pytest.approx(0.7e6, rel=0.05)

    # the -20 dB/decade part gives gain times the first pole, above the 0 dB crossing
    assert amplifier.unity_hz == pytest.approx(10 ** 4.5 * 23.0, rel=1e-3)
    assert amplifier.unity_hz > 1.01 * amplifier.gbw_hz


def test_ota_record_without_an_integrating_part_fails(tmp_path):
    # poles only a decade apart leave no -20 dB/decade stretch clear of both
    two_pole_record(tmp_path / "ota.dat", 40.0, 1e3, 1e4)
    with pytest.raises(RecordError, match="-20 dB/decade"):
        read_ota_record(tmp_path / "ota.dat")


def test_ota_record_without_a_crossing_fails(tmp_path):
    two_pole_record(tmp_path / "ota.dat", 90.0, 23.0, 4e6)
    record = read_wrdata(tmp_path / "ota.dat")
    record["gain_db"] = np.maximum(record["gain_db"], 3.0)
    with pytest.raises(RecordError, match="never crosses"):
        ota_parameters(record)


def test_ota_record_that_starts_past_the_pole_fails(tmp_path):
    two_pole_record(tmp_path / "ota.dat", 90.0, 23.0, 4e6)
    record = {name: values[100:] for name, values in read_wrdata(tmp_path / "ota.dat").items()}
    with pytest.raises(RecordError, match="dominant pole"):
        ota_parameters(record)


@pytest.mark.parametrize("case", ["ota_ac_garbled.dat", "missing.dat", "empty.dat"])
def test_garbled_or_missing_ota_records_fail(case):
    with pytest.raises(RecordError):
        read_ota_record(CASES / case)


def test_rebuilt_response_of_the_specification_peaks_at_10_db():
    frequency = np.linspace(1500, 1800, 3001)
    magnitude = 20 * np.log10(rebuilt_response(0.5455, -0.9229, frequency, FS))
    assert magnitude.max() == pytest.approx(10.0, abs=0.15)
    assert frequency[np.argmax(magnitude)] == pytest.approx(1633.5, abs=1.0)
    assert 20 * np.log10(rebuilt_response(0.5455, -0.9229, [200.0], FS)[0]) < -10
