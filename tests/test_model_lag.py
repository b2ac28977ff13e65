from pathlib import Path

import numpy as np
import pytest

from sbq.fit import fit_tone
from sbq.model import MODEL, Amplifier, Capacitors, ModelParameters, run_model

FS = 8000.0
PERIOD = 1 / FS

# Plan ratios with an OTA input capacitance at each virtual ground
F = 1 / 0.9229 - 1
CD = 2 + F - 0.5455 * (1 + F)
D = 1.25
I = 0.1219 * (1 + F)
CAPS = Capacitors(c=CD / D, g=2 * I / D, d=D, f=F, i=I, p1=0.2, p2=0.15)

# gm1 / Cm of the low-noise OTA, about 230 kHz
UNITY = 2.3e5
IDEAL = 1e12

STEPS = 400
TONE = 0.05
TONE_HZ = 3000.0
TONE_START = 3
TONE_PERIODS = 64


def amplifier(unity):
    return Amplifier(gain=1e12, gbw_hz=1e12, unity_hz=unity)


def parameters(unity1=UNITY, unity2=UNITY):
    return ModelParameters(CAPS, amplifier(unity1), amplifier(unity2), 100e-9)


def switched_integrators(source, periods, unity1=UNITY, unity2=UNITY):
    """Both integrators in the time domain with single-pole OTAs, dv/dt = -2 pi unity e.

    Charge is kept on each virtual-ground island; CC joins OTA1's island in p1
    with the charge it sampled from vout in p2, and leaves with its plate at the
    virtual ground's error. CD and CF join OTA2's island in p1 discharged and
    leave with theirs. An OTA of unity None is ideal (e = 0 at every instant).
    Returns v1 and vout at the end of each p2.
    """
    k = CAPS
    w1 = None if unity1 is None else 2 * np.pi * unity1
    w2 = None if unity2 is None else 2 * np.pi * unity2
    q1 = q2 = 0.0
    v1 = vout = 0.0
    sampled = 0.0
    out1, out2 = [], []

    def errors(time, state, first):
        v1, vout = state
        vh = source(time) if first else held
        if first:
            e1 = (q1 + v1 + k.g * vh) / (1 + k.c + k.g + k.p1)
            e2 = (q2 + (1 + k.f) * vout + k.i * vh + k.d * v1) / (1 + k.d + k.f + k.i + k.p2)
        else:
            e1 = (q1 + v1 + k.g * vh) / (1 + k.g + k.p1)
            e2 = (q2 + vout + k.i * vh) / (1 + k.i + k.p2)
        return e1, e2

    def settle(state, time, first):
        # an ideal OTA holds its virtual ground exactly
        v1, vout = state
        vh = source(time) if first else held
        if w1 is None:
            v1 = -(q1 + k.g * vh)
        if w2 is None:
            if first:
                vout = -(q2 + k.i * vh + k.d * v1) / (1 + k.f)
            else:
                vout = -(q2 + k.i * vh)
        return np.array([v1, vout])

    def slope(time, state, first):
        e1, e2 = errors(time, settle(state, time, first), first)
        return np.array([0.0 if w1 is None else -w1 * e1, 0.0 if w2 is None else -w2 * e2])

    held = 0.0
    for n in range(periods):
        for first in (True, False):
            start = n * PERIOD + (0 if first else PERIOD / 2)
            if first:
                # CC brings the charge sampled from vout, CD and CF come discharged
                q1 += sampled
            step = PERIOD / 2 / STEPS
            state = settle(np.array([v1, vout]), start, first)
            for index in range(STEPS):
                time = start + index * step
                a = slope(time, state, first)
                b = slope(time + step / 2, state + step / 2 * a, first)
                c = slope(time + step / 2, state + step / 2 * b, first)
                d = slope(time + step, state + step * c, first)
                state = settle(state + step / 6 * (a + 2 * b + 2 * c + d), time + step, first)
            v1, vout = state
            if first:
                # CC, CD and CF open with the virtual grounds' errors on their plates
                e1, e2 = errors(start + PERIOD / 2, state, True)
                q1 -= k.c * e1
                q2 -= k.d * (e2 - v1) + k.f * (e2 - vout)
                held = source(start + PERIOD / 2)
            else:
                sampled = -k.c * vout
        out1.append(v1)
        out2.append(vout)
    return np.array(out1), np.array(out2)


def ramp_case(rate, periods, unity1=UNITY, unity2=UNITY, model=MODEL, folder=None):
    """A ramp that starts at t = 0: the model's samples and the time-domain run."""
    times = (np.arange(periods) + 0.5) * PERIOD
    modelled = run_model(parameters(unity1 or IDEAL, unity2 or IDEAL), np.zeros(periods, dtype=int),
                         rate * times, np.full(periods, rate), folder, "ramp", model)
    simulated = switched_integrators(lambda time: rate * time, periods, unity1, unity2)
    return modelled, simulated


def tone_gain(folder, model=MODEL, unity1=UNITY, unity2=UNITY):
    count = TONE_START + TONE_PERIODS
    time = (np.arange(count) + 0.5 - TONE_START) * PERIOD
    running = time > 0
    omega = 2 * np.pi * TONE_HZ
    vh = np.where(running, TONE * np.sin(omega * time), 0.0)
    slope = np.where(running, TONE * omega * np.cos(omega * time), 0.0)
    _, vout = run_model(parameters(unity1, unity2), (~running).astype(int), vh, slope, folder, "tone", model)
    return 20 * np.log10(fit_tone(vout[TONE_START:], FS, TONE_HZ, pole()).amplitude / TONE)


def pole():
    # Poles of (1 + f) z^2 - (2 + f - cd) z + 1, which the lag leaves alone
    k = CAPS
    roots = np.roots([1 + k.f, -(2 + k.f - k.c * k.d), 1])
    return complex(roots[np.argmax(roots.imag)])


def test_ramp_into_int1_leaves_cc_with_the_virtual_ground_error(tmp_path):
    # With OTA2 ideal, CC carries g s / wu1 away each p1, so v1 gains c g s / wu1 a period
    print("model lag: ramp into int1, single-pole OTA1")
    rate = 100.0
    (v1, _), (v1_time, _) = ramp_case(rate, 1, unity2=None, folder=tmp_path)
    lag = CAPS.g * rate / (2 * np.pi * UNITY)
    ideal = -CAPS.g * rate * PERIOD / 2
    assert v1[0] - ideal == pytest.approx(CAPS.c * lag, rel=1e-6)
    assert v1_time[0] - ideal == pytest.approx(CAPS.c * lag, rel=2e-3)


def test_each_lag_term_has_its_derived_sign_and_size(tmp_path):
    rate = 100.0
    ideal_model, _ = ramp_case(rate, 1, unity1=None, unity2=None, folder=tmp_path)
    lag1 = CAPS.g * rate / (2 * np.pi * UNITY)

    # OTA1 slow: CC keeps lag1, and CD samples v1 before OTA1 recovers it
    print("model lag: OTA1 slow, OTA2 ideal")
    (v1, vout), (v1_time, vout_time) = ramp_case(rate, 1, unity2=None, folder=tmp_path)
    shift = vout[0] - ideal_model[1][0]
    assert v1[0] - ideal_model[0][0] > 0
    assert shift < 0
    assert shift == pytest.approx(-CAPS.d * (CAPS.c + 1 + CAPS.g + CAPS.p1) / (1 + CAPS.f) * lag1, rel=1e-6)
    assert vout_time[0] - ideal_model[1][0] == pytest.approx(shift, rel=2e-3)

    # OTA2 slow: vout ramps up, so CD and CF leave with a negative vg2
    print("model lag: OTA1 ideal, OTA2 slow")
    (_, vout), (_, vout_time) = ramp_case(rate, 1, unity1=None, folder=tmp_path)
    shift = vout[0] - ideal_model[1][0]
    assert shift < 0
    assert vout_time[0] - ideal_model[1][0] == pytest.approx(shift, rel=2e-3)


def test_model_follows_single_pole_otas_at_3_khz(tmp_path):
    print("model lag: 3 kHz tone, model against the time domain")
    modelled = tone_gain(tmp_path)
    omega = 2 * np.pi * TONE_HZ
    _, vout = switched_integrators(lambda t: TONE * np.sin(omega * (t - TONE_START * PERIOD))
                                   if t > TONE_START * PERIOD else 0.0, TONE_START + TONE_PERIODS)
    simulated = 20 * np.log10(fit_tone(vout[TONE_START:], FS, TONE_HZ, pole()).amplitude / TONE)

    # The model takes each error from the slope at the end of p1 and leaves out the closed loop's own
    # delay of about 1.8 us, which turns the lag by 2 degrees at 3 kHz and costs about 0.015 dB.
    assert modelled == pytest.approx(simulated, abs=0.03)

    # the ideal charge equations sit far from both
    assert abs(tone_gain(tmp_path, unity1=IDEAL, unity2=IDEAL) - simulated) > 0.3


@pytest.mark.parametrize("line, replacement", [
    ("v1_next = v1_next + C * lag1;", ""),
    ("v1_seen = v1_next + (1.0 + G + P1) * lag1;", "v1_seen = v1_next;"),
    ("vout = vout + (D - F * (I + P2)) / (1.0 + F) * lag2;", ""),
])
def test_a_term_left_out_moves_3_khz(tmp_path, line, replacement):
    print(f"model lag: {line} left out")
    text = MODEL.read_text()
    assert text.count(line) == 1
    copy = tmp_path / "sbq_biquad_without.sv"
    copy.write_text(text.replace(line, replacement))
    assert abs(tone_gain(tmp_path, copy) - tone_gain(tmp_path)) > 0.05
