"""Ring-down and tone fits of sampled filter outputs."""

from dataclasses import dataclass

import numpy as np

# Least samples that over-determine the three AR(2) coefficients
MIN_RINGDOWN_SAMPLES = 8

# Least relative spread that still counts as a signal
MIN_SPREAD = 1e-9


class RecordError(ValueError):
    """A record that can't be fitted."""


@dataclass(frozen=True)
class Poles:
    radius: float
    angle: float
    f0_hz: float
    q: float
    a1: float
    a2: float
    offset: float
    residual_rms: float

    @property
    def pole(self) -> complex:
        return self.radius * np.exp(1j * self.angle)


def checked_samples(samples, least: int) -> np.ndarray:
    values = np.asarray(samples, dtype=float).ravel()
    if values.size < least:
        raise RecordError(f"record has {values.size} samples, needs at least {least}")
    if not np.all(np.isfinite(values)):
        raise RecordError("record holds NaN or infinite samples")
    scale = max(np.max(np.abs(values)), 1e-30)
    if np.ptp(values) <= MIN_SPREAD * scale:
        raise RecordError("record is constant")
    return values


def poles_from_coefficients(a1: float, a2: float, fs: float):
    """Pole radius, angle, f0 and Q of z^2 - a1 z - a2."""
    roots = np.roots([1.0, -a1, -a2])
    if abs(roots[0].imag) < 1e-12:
        raise RecordError(f"poles are real ({roots[0].real:.4g}, {roots[1].real:.4g}): no ringing")
    pole = roots[np.argmax(roots.imag)]
    radius = float(abs(pole))
    angle = float(np.angle(pole))
    f0 = angle * fs / (2 * np.pi)
    # Q of the s-plane pole pair that maps to z = exp(sT)
    q = abs(np.log(pole)) / (-2 * np.log(radius))
    return radius, angle, f0, float(q)


def fit_ringdown(samples, fs: float) -> Poles:
    """Fit v[n] = a1 v[n-1] + a2 v[n-2] + k to a free ring-down.

    The record starts at the step sample. The first equation predicts the
    sample two after it, because the numerator (1 - z^-2) passes the step
    into the step sample and the one after.
    """
    v = checked_samples(samples, MIN_RINGDOWN_SAMPLES)
    design = np.column_stack([v[1:-1], v[:-2], np.ones(v.size - 2)])
    target = v[2:]
    solution, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
    if rank < 3:
        raise RecordError("ring-down fit is degenerate")
    a1, a2, offset = (float(x) for x in solution)
    residual = target - design @ solution
    radius, angle, f0, q = poles_from_coefficients(a1, a2, fs)
    return Poles(radius, angle, f0, q, a1, a2, offset, float(np.sqrt(np.mean(residual**2))))


@dataclass(frozen=True)
class Tone:
    amplitude: float
    phase: float
    offset: float
    free_amplitude: float
    residual_rms: float


def fit_tone(samples, fs: float, f_tone: float, pole: complex) -> Tone:
    """Steady amplitude of a sampled tone at f_tone.

    The steady sine, the free response at the given poles and a constant are
    solved together, so the record need not wait for the transient to die.
    """
    v = checked_samples(samples, 8)
    if not 0 < f_tone < fs / 2:
        raise RecordError(f"tone {f_tone} Hz is outside 0 to fs/2")
    n = np.arange(v.size)
    omega = 2 * np.pi * f_tone / fs
    free = pole**n
    design = np.column_stack([np.cos(omega * n), np.sin(omega * n), free.real, free.imag, np.ones(v.size)])
    solution, _, rank, _ = np.linalg.lstsq(design, v, rcond=None)
    if rank < 5:
        raise RecordError("tone fit is degenerate")
    residual = v - design @ solution
    amplitude = float(np.hypot(solution[0], solution[1]))
    phase = float(np.arctan2(-solution[1], solution[0]))
    return Tone(amplitude, phase, float(solution[4]), float(np.hypot(solution[2], solution[3])),
                float(np.sqrt(np.mean(residual**2))))
