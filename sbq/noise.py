"""Output noise of the biquad through its charge equations."""

from dataclasses import dataclass

import numpy as np

from .fit import RecordError
from .model import Capacitors, subcircuit, spice_value
from .record import read_wrdata, vector

BOLTZMANN = 1.380649e-23

# Lowest frequency of the record, and the highest above the closed-loop bandwidth that it must reach
RECORD_LOW = 1.0
RECORD_HIGH = 1e7

# Points of the integration grid on 0 to fs/2; the resonance is about 100 Hz wide
GRID_POINTS = 80001
WIDE_POINTS = 4001

# Names of the noise sequences in the charge equations
SEQUENCES = ("u1", "u2", "vh", "a1", "a2", "e2", "m2")


def feedback_factors(k: Capacitors) -> tuple:
    """Feedback factors of OTA1 and OTA2 in p1."""
    return 1 / (1 + k.c + k.g + k.p1), 1 / (1 + k.d + k.f + k.i + k.p2)


def transfers(k: Capacitors, frequency, fs: float) -> dict:
    """Transfer of each noise sequence to vout read in the middle of p2.

    u1 and u2 are charges over CA and CB added to the two equations. slow2
    is OTA2's in-band noise, which reaches e2 half a period and m2 a quarter
    period after a2.
    """
    b1, b2 = feedback_factors(k)
    delay = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / fs)
    denominator = (1 + k.f) - (2 + k.f - k.c * k.d) * delay + delay**2
    hold = 1 + k.i
    ota1 = 1 / b1 - (1 + k.g + k.p1) * delay
    ota2 = (1 - delay) * (1 / b2 - (1 + k.i + k.p2) * delay)
    coupled = k.c * k.d * hold * delay
    result = {
        "u1": -k.d / denominator,
        "u2": (1 - delay) / denominator,
        "vh": (1 - delay) * (k.d * k.g - k.i * (1 - delay)) / denominator,
        "a1": -k.d * ota1 / denominator,
        "a2": (ota2 + coupled) / denominator - hold,
        "e2": -coupled / denominator,
        "m2": hold * np.ones_like(delay),
    }
    advance = 1 / delay
    result["slow2"] = result["a2"] + result["e2"] * advance ** 0.5 + result["m2"] * advance ** 0.25
    return result


def simulate(k: Capacitors, sequences: dict, count: int) -> np.ndarray:
    """vout read in the middle of p2, period by period, from the charge equations as written."""
    unknown = set(sequences) - set(SEQUENCES)
    if unknown:
        raise RecordError(f"unknown noise sequences {sorted(unknown)}")
    b1, b2 = feedback_factors(k)
    source = {name: np.zeros(count + 1) for name in SEQUENCES}
    for name, values in sequences.items():
        source[name][1:] = np.asarray(values, dtype=float)[:count]
    u1, u2, vh, a1, a2, e2, m2 = (source[name] for name in SEQUENCES)
    v1 = np.zeros(count + 1)
    vout = np.zeros(count + 1)
    for n in range(1, count + 1):
        held = vout[n - 1] + (1 + k.i) * (e2[n - 1] - a2[n - 1])
        v1[n] = (v1[n - 1] + k.c * held - k.g * (vh[n] - vh[n - 1])
                 + a1[n] / b1 - (1 + k.g + k.p1) * a1[n - 1] + u1[n])
        vout[n] = (vout[n - 1] - k.d * v1[n] - k.i * (vh[n] - vh[n - 1])
                   + a2[n] / b2 - (1 + k.i + k.p2) * a2[n - 1] + u2[n]) / (1 + k.f)
    return (vout + (1 + k.i) * (m2 - a2))[1:]


def white_psd(variance: float, fs: float) -> float:
    """One-sided density on 0 to fs/2 of a white sequence."""
    return variance / (fs / 2)


def band_power(transfer, psd, frequency) -> float:
    """Integral of |H|^2 times a one-sided density over the grid."""
    return float(np.trapezoid(np.abs(transfer) ** 2 * psd, frequency))


@dataclass(frozen=True)
class OtaNoise:
    """Input-referred density (V^2/Hz) of one OTA from its .noise record."""

    frequency: np.ndarray
    psd: np.ndarray

    def on(self, frequency) -> np.ndarray:
        """Density on a grid, interpolated on log scales, zero outside the record."""
        frequency = np.asarray(frequency, dtype=float)
        inside = (frequency >= self.frequency[0]) & (frequency <= self.frequency[-1])
        density = np.zeros_like(frequency)
        logs = np.interp(np.log(frequency[inside]), np.log(self.frequency), np.log(self.psd))
        density[inside] = np.exp(logs)
        return density


def read_input_noise(path) -> OtaNoise:
    """Input-referred density of an ngspice .noise record (frequency, inoise_spectrum in V/sqrt(Hz))."""
    record = read_wrdata(path)
    frequency = vector(record, "frequency")
    density = vector(record, "inoise_spectrum")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RecordError(f"{path}: noise record needs rising positive frequencies")
    if frequency[0] > RECORD_LOW or frequency[-1] < RECORD_HIGH:
        raise RecordError(f"{path}: noise record spans {frequency[0]:g} to {frequency[-1]:g} Hz,"
                          f" needs {RECORD_LOW:g} to {RECORD_HIGH:g} Hz")
    if np.any(density <= 0):
        raise RecordError(f"{path}: noise record holds densities that are not positive")
    return OtaNoise(frequency, density**2)


def sample_variance(ota: OtaNoise, feedback: float, gbw_hz: float, fs: float) -> float:
    """Variance that the noise above fs/2 leaves in each sample, through a closed loop of bandwidth b GBW.

    The loop is taken as one pole. Its bandwidth must lie well inside the record, or the tail is lost.
    """
    corner = feedback * gbw_hz
    if not fs / 2 < corner < ota.frequency[-1] / 10:
        raise RecordError(f"closed-loop bandwidth {corner:g} Hz is not between fs/2 and a tenth of the record")
    grid = np.geomspace(fs / 2, ota.frequency[-1], WIDE_POINTS)
    return float(np.trapezoid(ota.on(grid) / (1 + (grid / corner) ** 2), grid))


@dataclass(frozen=True)
class Charges:
    """Absolute capacitances (F) that set the kT/C terms."""

    ca: float
    cb: float
    cc: float
    cd: float
    cf: float
    vh: float


def output_noise(k: Capacitors, charges: Charges, temperature_k: float, ota1: OtaNoise, ota2: OtaNoise,
                 gbw1_hz: float, gbw2_hz: float, fs: float) -> dict:
    """Noise power (V^2) at vout from 0 to fs/2, for each source."""
    frequency = np.linspace(0, fs / 2, GRID_POINTS)
    h = transfers(k, frequency, fs)
    kt = BOLTZMANN * temperature_k
    b1, b2 = feedback_factors(k)

    # add the kT/C of the switched capacitors and the held input
    powers = {
        "ktc_cc": band_power(h["u1"], white_psd(2 * kt * charges.cc / charges.ca**2, fs), frequency),
        "ktc_cd": band_power(h["u2"], white_psd(2 * kt * charges.cd / charges.cb**2, fs), frequency),
        "ktc_cf": band_power(h["u2"], white_psd(2 * kt * charges.cf / charges.cb**2, fs), frequency),
        "ktc_vh": band_power(h["vh"], white_psd(kt / charges.vh, fs), frequency),
    }

    # pass OTA1's sampled wideband noise and its in-band density through a1
    in_band = ota1.on(frequency)
    wide1 = white_psd(sample_variance(ota1, b1, gbw1_hz, fs), fs)
    powers["ota1"] = band_power(h["a1"], wide1 + in_band, frequency)

    # pass OTA2's samples at the ends of p1 and p2 and in the middle of p2, then its in-band density
    wide2 = white_psd(sample_variance(ota2, b2, gbw2_hz, fs), fs)
    powers["ota2"] = (sum(band_power(h[name], wide2, frequency) for name in ("a2", "e2", "m2"))
                      + band_power(h["slow2"], ota2.on(frequency), frequency))
    return powers


def resistor_ratio(density: float, resistance: float, temperature_k: float) -> float:
    """Measured thermal noise density over 4kTR, both in V^2/Hz."""
    if not resistance > 0 or not density > 0:
        raise RecordError(f"resistor of {resistance:g} Ohm with noise {density:g} V/sqrt(Hz) is not physical")
    return density**2 / (4 * BOLTZMANN * temperature_k * resistance)


def wire_load(netlist: str, cell: str, node: str) -> float:
    """Sum of the plain capacitors (F) from a node of a cell to ground."""
    _, body = subcircuit(netlist, cell)
    total = 0.0
    for line in body:
        fields = line.split()
        if fields[0][0].lower() != "c" or len(fields) < 4:
            continue
        nodes = {fields[1].lower(), fields[2].lower()}
        if node in nodes and nodes & {"vss", "0"}:
            total += spice_value(fields[3])
    if total <= 0:
        raise RecordError(f"{cell} has no wire load on {node}")
    return total
