import numpy as np
import pytest
from scipy.signal import lfilter

from sbq.fit import RecordError, fit_ringdown, fit_tone, poles_from_coefficients

FS = 8000.0

# H(z) of the specification
NUMERATOR = [0.1219, 0.0, -0.1219]
DENOMINATOR = [1.0, -0.5455, 0.9229]


def ringdown(f0, q, count, amplitude=0.1, offset=0.0):
    # Pole angle from f0, radius from Q = |ln z| / (-2 ln |z|)
    theta = 2 * np.pi * f0 / FS
    radius = np.exp(-theta / np.sqrt(4 * q * q - 1))
    n = np.arange(count)
    return offset + amplitude * radius**n * np.cos(theta * n + 0.3)


def step_response(count, quiet=4, step=0.5):
    x = np.r_[np.zeros(quiet), np.full(count, step)]
    return lfilter(NUMERATOR, DENOMINATOR, x), quiet


def test_synthetic_ringdown_gives_its_f0_and_q():
    fit = fit_ringdown(ringdown(1200.0, 9.0, 40, offset=0.9), FS)
    assert fit.f0_hz == pytest.approx(1200.0, rel=1e-6)
    assert fit.q == pytest.approx(9.0, rel=1e-6)
    assert fit.offset / (1 - fit.a1 - fit.a2) == pytest.approx(0.9, rel=1e-6)


def test_q_definition_matches_s_plane_pole():
    # A pole pair at s = -w0/2Q +- j w0 sqrt(1 - 1/4Q^2), mapped by z = exp(sT)
    w0, q = 2 * np.pi * 900.0, 4.0
    s = complex(-w0 / (2 * q), w0 * np.sqrt(1 - 1 / (4 * q * q)))
    z = np.exp(s / FS)
    radius, angle, f0, q_fit = poles_from_coefficients(2 * z.real, -abs(z) ** 2, FS)
    assert q_fit == pytest.approx(q, rel=1e-9)
    assert f0 == pytest.approx(angle * FS / (2 * np.pi))


def test_step_response_of_specification_fits_from_two_after_step():
    y, step = step_response(48)
    fit = fit_ringdown(y[step:], FS)
    assert fit.f0_hz == pytest.approx(1633.47, abs=0.01)
    assert fit.q == pytest.approx(16.00, abs=0.005)


def test_fit_that_includes_pre_step_samples_is_wrong():
    # The failing case of the design review: equations that reach back before the step
    y, step = step_response(48)
    fit = fit_ringdown(y[step - 2:], FS)
    assert abs(fit.f0_hz - 1633.47) > 30
    assert fit.q > 20


def test_perturbed_step_response_stays_within_bound():
    y, step = step_response(48)
    rng = np.random.default_rng(1)
    noisy = y + rng.uniform(-0.3e-3, 0.3e-3, y.size)
    fit = fit_ringdown(noisy[step:], FS)
    assert abs(fit.f0_hz - 1633.47) < 0.05e-2 * 1633.47
    assert abs(fit.q - 16.0) < 0.03 * 16.0


def test_alternating_perturbation_stays_within_bound():
    y, step = step_response(48)
    noisy = y + 0.3e-3 * np.where(np.arange(y.size) % 2, 1.0, -1.0)
    fit = fit_ringdown(noisy[step:], FS)
    assert abs(fit.f0_hz - 1633.47) < 0.05e-2 * 1633.47
    assert abs(fit.q - 16.0) < 0.03 * 16.0


def test_negative_going_ringdown_keeps_its_poles():
    fit = fit_ringdown(-ringdown(1633.0, 16.0, 48), FS)
    assert fit.f0_hz == pytest.approx(1633.0, rel=1e-6)
    assert fit.q == pytest.approx(16.0, rel=1e-6)


@pytest.mark.parametrize("record", [[], [0.9] * 3, [0.9] * 48, [0.9, np.nan] * 24, [0.9, np.inf] * 24])
def test_bad_ringdown_records_fail(record):
    with pytest.raises(RecordError):
        fit_ringdown(record, FS)


def test_garbled_ringdown_record_fails():
    with pytest.raises(ValueError):
        fit_ringdown(["0.9", "x"] * 24, FS)


def test_decay_without_ringing_fails():
    with pytest.raises(RecordError, match="real"):
        fit_ringdown(0.1 * 0.8 ** np.arange(40) + 0.5 ** np.arange(40), FS)


def test_tone_fit_separates_sine_and_transient():
    n = np.arange(64)
    pole = 0.95 * np.exp(1j * 1.2)
    omega = 2 * np.pi * 1633.0 / FS
    record = 0.158 * np.cos(omega * n - 0.7) + 0.08 * (pole**n).real - 0.03 * (pole**n).imag + 0.9
    tone = fit_tone(record, FS, 1633.0, pole)
    assert tone.amplitude == pytest.approx(0.158, rel=1e-6)
    assert tone.phase == pytest.approx(-0.7, abs=1e-6)
    assert tone.offset == pytest.approx(0.9, rel=1e-6)
    assert tone.free_amplitude == pytest.approx(np.hypot(0.08, 0.03), rel=1e-6)


def test_tone_through_specification_gives_its_peak_gain():
    fit = fit_ringdown(step_response(48)[0][4:], FS)
    n = np.arange(64)
    x = 0.05 * np.sin(2 * np.pi * fit.f0_hz / FS * n)
    y = lfilter(NUMERATOR, DENOMINATOR, x)
    tone = fit_tone(y, FS, fit.f0_hz, fit.pole)
    assert 20 * np.log10(tone.amplitude / 0.05) == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("record", [[], [0.1] * 5, [0.5] * 64, [np.nan] * 64])
def test_bad_tone_records_fail(record):
    with pytest.raises(RecordError):
        fit_tone(record, FS, 1633.0, 0.95 * np.exp(1.2j))


def test_tone_above_nyquist_fails():
    with pytest.raises(RecordError):
        fit_tone(np.sin(np.arange(64)), FS, 4500.0, 0.95 * np.exp(1.2j))
