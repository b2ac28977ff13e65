import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sbq.fit import RecordError

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise_check = load("noise_check", "benches/noise_check.py")


def test_source_goes_in_series_with_the_ota_plus_input():
    text = noise_check.noisy_integrator((ROOT / "cells" / "sbq_int2.spice").read_text(), 3e-5)
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0][:2] == [".subckt", "sbq_int2_noise"]
    assert lines[-1] == [".ends", "sbq_int2_noise"]
    ota = [fields for fields in lines if fields[-1] == "sbq_ota"]
    assert len(ota) == 1 and ota[0][1] == "ota_plus"
    source = [fields for fields in lines if fields[0] == "vnoise"]
    assert source[0][1:3] == ["ota_plus", "agnd"]
    assert "trrandom(2" in " ".join(source[0])


def test_integrator_without_an_ota_on_agnd_is_refused():
    text = (ROOT / "cells" / "sbq_int2.spice").read_text().replace("xota agnd vg", "xota vh vg")
    with pytest.raises(RecordError):
        noise_check.noisy_integrator(text, 3e-5)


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
    response = noise_check.output_response(feedback, f, carried)
    assert np.sum(response) == pytest.approx((1 / feedback - carried) / f, rel=1e-6)


def test_seed_comes_from_the_header():
    assert noise_check.header_seed("* tt\n.param vdd=1.8\n.option seed=7 reltol=1e-4\n") == 7
    with pytest.raises(RecordError):
        noise_check.header_seed(".option reltol=1e-4\n")
