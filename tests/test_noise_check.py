import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sbq.fit import RecordError
from sbq.model import Capacitors

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise_check = load("noise_check", "benches/noise_check.py")


# ratios of the plan with round wire loads
RATIOS = Capacitors(c=14.327 / 12, g=2.536 / 12, d=15 / 12, f=1 / 12, i=1.585 / 12, p1=0.02, p2=0.03)


@pytest.mark.parametrize("cell", ["sbq_int1", "sbq_int2"])
def test_source_goes_in_series_with_the_ota_plus_input(cell):
    text = noise_check.noisy_integrator((ROOT / "cells" / f"{cell}.spice").read_text(), cell, 3e-5)
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0][:2] == [".subckt", "noisy_integrator"]
    assert lines[-1] == [".ends", "noisy_integrator"]
    ota = [fields for fields in lines if fields[-1] == "sbq_ota"]
    assert len(ota) == 1 and ota[0][1] == "ota_plus"
    source = [fields for fields in lines if fields[0] == "vnoise"]
    assert source[0][1:3] == ["ota_plus", "agnd"]
    assert "trrandom(2" in " ".join(source[0])


def test_output_is_the_third_port_of_both_cells():
    ports = {}
    for cell in ("sbq_int1", "sbq_int2"):
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            if line.startswith(".subckt"):
                ports[cell] = line.split()[2:6]
    assert ports["sbq_int1"] == ["vh", "vout", "v1", "agnd"]
    assert ports["sbq_int2"] == ["vh", "v1", "vout", "agnd"]
    assert [noise_check.CELLS[cell][1] for cell in ports] == ["v1", "vout"]


def test_integrator_without_an_ota_on_agnd_is_refused():
    text = (ROOT / "cells" / "sbq_int2.spice").read_text().replace("xota agnd vg", "xota vh vg")
    with pytest.raises(RecordError):
        noise_check.noisy_integrator(text, "sbq_int2", 3e-5)


def test_cell_missing_from_the_netlist_is_refused():
    text = (ROOT / "cells" / "sbq_int2.spice").read_text()
    with pytest.raises(RecordError):
        noise_check.noisy_integrator(text, "sbq_int1", 3e-5)


def test_held_source_is_flat_in_the_loop_band_and_falls_off_above():
    source = noise_check.held_source(30e-9)
    low, band, high = source.on([1e3, 1e5, 1.0 / noise_check.STEP / 2])
    assert low == pytest.approx(9e-16, rel=1e-3)
    assert band == pytest.approx(9e-16, rel=0.02)
    assert high < 0.5 * low


def test_white_samples_have_the_textbook_standard_error():
    assert noise_check.standard_error(np.ones(1), 1000) == pytest.approx(np.sqrt(2 / 1000))


def test_output_response_matches_the_charge_equation_at_dc():
    # a constant input a gives f vout = a (1 / b - 1 - i - p2) in the steady state
    feedback, f, carried = 0.4, 1 / 12, 1.14
    response = noise_check.output_response(feedback, f, 1.0, carried)
    assert np.sum(response) == pytest.approx((1 / feedback - carried) / f, rel=1e-6)


def test_charge_equations_take_each_otas_own_feedback_factor():
    feedback, leak, kept, carried = noise_check.charge_equation("sbq_int1", RATIOS, 0.0)
    assert feedback == pytest.approx(1 / (1 + RATIOS.c + RATIOS.g + RATIOS.p1))
    assert (leak, kept) == (0, 1)
    assert carried == pytest.approx(1 + RATIOS.g + RATIOS.p1)
    feedback, leak, kept, carried = noise_check.charge_equation("sbq_int2", RATIOS, 0.0)
    assert feedback == pytest.approx(1 / (1 + RATIOS.d + RATIOS.f + RATIOS.i + RATIOS.p2))
    assert (leak, kept) == (pytest.approx(RATIOS.f), 1)
    assert carried == pytest.approx(1 + RATIOS.i + RATIOS.p2)
    with pytest.raises(RecordError):
        noise_check.charge_equation("sbq_int2", RATIOS, 0.1)
    with pytest.raises(RecordError):
        noise_check.charge_equation("sbq_biquad", RATIOS, 0.0)


def test_int1_output_steps_by_cc_over_ca_for_a_held_sample():
    # v1[n] = v1[n-1] + a[n] / b1 - (1 + g + p1) a[n-1], and 1 / b1 - (1 + g + p1) = c
    response = noise_check.output_response(*noise_check.charge_equation("sbq_int1", RATIOS, 0.0))
    assert response[0] == pytest.approx(1 + RATIOS.c + RATIOS.g + RATIOS.p1)
    assert response[1:] == pytest.approx(np.full(response.size - 1, RATIOS.c))


def test_int1_steps_carry_a_sample_twice():
    # the step v1[n] - v1[n-1] is a[n] / b1 - (1 + g + p1) a[n-1], so its gain is the sum of both squares
    equation = noise_check.charge_equation("sbq_int1", RATIOS, 0.0)
    steps = noise_check.step_response(noise_check.output_response(*equation))
    first, second = 1 + RATIOS.c + RATIOS.g + RATIOS.p1, 1 + RATIOS.g + RATIOS.p1
    assert steps[:2] == pytest.approx([first, -second])
    assert np.all(steps[2:] == 0)
    assert np.sum(steps**2) == pytest.approx(first**2 + second**2)


def test_int1_servo_holds_a_sample_at_its_inverse_gain():
    # a constant a at the end of p1 alone gives s c v1 = c a + s c (1 + g + p1) a, so v1 = a (1 / s + 1 + g + p1)
    servo = 1 / 24
    response = noise_check.output_response(*noise_check.charge_equation("sbq_int1", RATIOS, servo))
    assert np.sum(response) == pytest.approx(1 / servo + 1 + RATIOS.g + RATIOS.p1, rel=1e-6)
    assert response[2] / response[1] == pytest.approx(1 - servo * RATIOS.c)


def test_int1_servo_matches_the_charge_equation_sample_by_sample():
    servo = 1 / 24
    feedback, leak, kept, carried = noise_check.charge_equation("sbq_int1", RATIOS, servo)
    samples = np.random.default_rng(3).normal(size=300)
    v1 = np.zeros(samples.size)
    for n in range(samples.size):
        previous = v1[n - 1] if n else 0.0
        held = samples[n - 1] if n else 0.0
        vout = -servo * (previous - carried * held)
        v1[n] = previous + RATIOS.c * vout + samples[n] / feedback - carried * held
    response = noise_check.output_response(feedback, leak, kept, carried)
    assert v1 == pytest.approx(np.convolve(samples, response)[:samples.size], abs=1e-9)


def test_step_standard_error_of_a_two_tap_response():
    # white samples through taps 1 and -1 give a lag-one correlation of -1/2
    assert noise_check.standard_error(np.array([1.0, -1.0]), 1000) == pytest.approx(np.sqrt(2 * 1.5 / 1000))


def test_seed_comes_from_the_header():
    assert noise_check.header_seed("* tt\n.param vdd=1.8\n.option seed=7 reltol=1e-4\n") == 7
    with pytest.raises(RecordError):
        noise_check.header_seed(".option reltol=1e-4\n")
