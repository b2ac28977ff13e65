"""Sampled OTA noise of one integrator in the time domain against the estimate."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from sbq.bench import FS, PERIOD  # noqa: E402
from sbq.fit import RecordError  # noqa: E402
from sbq.model import capacitor_ratios, mim_constants  # noqa: E402
from sbq.ngspice import ROOT, bench_deck, log_figures, run, run_sparse  # noqa: E402
from sbq.noise import OtaNoise, feedback_factors, read_input_noise, sample_variance  # noqa: E402
from sbq.record import read_wrdata, vector  # noqa: E402

from noise import LARGE_UM, OTA_DECK, SMALL_UM  # noqa: E402

CLOCK_DECK = ROOT / "benches" / "noise_clocks.sp"
TEMPLATE = ROOT / "benches" / "noise_check.sp"
INTEGRATOR = ROOT / "cells" / "sbq_int2.spice"

# Density that sizes the source
SIZING_HZ = 1e5

# Hold time of each random value, which is also the largest time step
STEP = 0.5e-6

# Delays of the phase lines from their clock edges
DELAYS = ["p1_on", "p1_off", "p1e_on", "p1e_off", "p2_on", "p2_off", "p2e_on", "p2e_off", "rs_off"]

# Periods: reset and settling first, then the samples
RELEASE_PERIODS = 3
SETTLE_PERIODS = 150
SAMPLE_PERIODS = 1000

# Points of the source's spectrum for the estimate, from 1 Hz to 100 MHz
SPECTRUM_POINTS = 20001

# Printed points a period: start of p1, middle of p1, end of p1, middle of p2
POINTS = 4
END_OF_P1 = 2


def noisy_integrator(text: str, sigma: float) -> str:
    """sbq_int2 with a held Gaussian source in series with its OTA's + input."""
    lines = text.splitlines()
    found = 0
    body = []
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", "sbq_int2"]:
            line = line.replace("sbq_int2", "sbq_int2_noise", 1)
        elif fields[:2] == [".ends", "sbq_int2"]:
            line = ".ends sbq_int2_noise"
        elif fields and fields[-1] == "sbq_ota":
            if fields[1] != "agnd":
                raise RecordError(f"{INTEGRATOR.name}: OTA + input is {fields[1]}, not agnd")
            found += 1
            line = " ".join([fields[0], "ota_plus", *fields[2:]])
            body.append(f"vnoise ota_plus agnd dc 0 trrandom(2 {STEP:.6g} 0 {sigma:.6g} 0)")
        body.append(line)
    if found != 1:
        raise RecordError(f"{INTEGRATOR.name}: expected one sbq_ota instance, found {found}")
    return "\n".join(body) + "\n"


def header_seed(text: str) -> int:
    """Seed that the corner header gives the run, which ngspice keeps over any later one."""
    match = re.search(r"^\.options?\b.*\bseed\s*=\s*(\d+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RecordError("the corner header sets no seed, so the random source would not repeat")
    return int(match.group(1))


def held_source(density: float) -> OtaNoise:
    """One-sided density of Gaussian values held for STEP each, density^2 sinc^2(f STEP)."""
    frequency = np.geomspace(1.0, 1e8, SPECTRUM_POINTS)
    shape = np.maximum(np.sinc(frequency * STEP) ** 2, 1e-12)
    return OtaNoise(frequency, density**2 * shape)


def white_source(density: float) -> OtaNoise:
    frequency = np.geomspace(1.0, 1e8, SPECTRUM_POINTS)
    return OtaNoise(frequency, np.full(frequency.size, density**2))


def in_band(source: OtaNoise) -> float:
    """Variance that the estimate takes from 0 to fs/2 as in-band density."""
    frequency = np.linspace(0, FS / 2, 4001)
    return float(np.trapezoid(source.on(frequency), frequency))


def output_response(feedback: float, f: float, carried: float) -> np.ndarray:
    """vout at the ends of p1 after a unit sample of noise at the OTA input.

    The charge equation of the integrator alone, with v1 and vh quiet, is
    (1 + f) vout[n] = vout[n-1] + a[n] / b - (1 + i + p2) a[n-1].
    """
    count = 4000
    drive = np.zeros(count)
    drive[0] = 1 / feedback
    drive[1] = -carried
    vout = np.zeros(count)
    previous = 0.0
    for n in range(count):
        vout[n] = (previous + drive[n]) / (1 + f)
        previous = vout[n]
    return vout


def standard_error(response: np.ndarray, count: int) -> float:
    """Relative standard error of a variance from count samples of white noise through a response."""
    correlation = np.correlate(response, response, "full")
    correlation /= np.max(correlation)
    return float(np.sqrt(2 * np.sum(correlation**2) / count))


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        # measure the OTA's input noise and unity-gain frequency as the estimate does
        print("noise_check: OTA open-loop AC and .noise", flush=True)
        log = run_sparse(bench_deck(OTA_DECK, header, netlist, {}), folder, "noise_ota")
        values = log_figures(log, ["gbw_hz", "gain_db", "c_small", "c_large"])
        ota = read_input_noise(folder / "ota_noise.dat")
        density = float(np.sqrt(ota.on([SIZING_HZ]))[0])
        dw, per_area = mim_constants(values["c_small"], values["c_large"], SMALL_UM, LARGE_UM)
        capacitors = capacitor_ratios(Path(netlist).read_text(), dw, per_area)
        _, feedback = feedback_factors(capacitors)
        corner = feedback * values["gbw_hz"]
        print(f"noise_check: OTA input noise {density * 1e9:.2f} nV/rtHz at {SIZING_HZ / 1e3:g} kHz,"
              f" unity gain at {values['gbw_hz'] / 1e3:.1f} kHz, OTA2 feedback {feedback:.4f},"
              f" closed loop at {corner / 1e3:.1f} kHz", flush=True)

        # time the phases of sbq_clkgen
        print("noise_check: edges of sbq_clkgen", flush=True)
        delays = log_figures(run(bench_deck(CLOCK_DECK, header, netlist, {}), folder, "noise_clocks"), DELAYS)
        late = [name for name, delay in delays.items() if not 0 < delay < 1e-6]
        if late:
            raise RecordError(f"sbq_clkgen edges out of range: {', '.join(late)}")
        phases = " ".join(f"{name}={delays[name] * 1e9:.2f}n" for name in DELAYS)
        print(f"noise_check: {phases}", flush=True)

        # size the held source so that its density matches the OTA's
        sigma = density / np.sqrt(2 * STEP)
        (folder / "sbq_int2_noise.spice").write_text(noisy_integrator(INTEGRATOR.read_text(), sigma))
        periods = RELEASE_PERIODS + SETTLE_PERIODS + SAMPLE_PERIODS
        seed = header_seed(Path(header).read_text())
        print(f"noise_check: source of {sigma * 1e6:.2f} uV rms held for {STEP * 1e9:.0f} ns, seed {seed},"
              f" {periods} periods", flush=True)

        # run the integrator with its clocks
        deck = bench_deck(TEMPLATE, header, netlist, {
            ".param stop=": f".param stop={{{periods}*period}}",
            ".param step=": f".param step={STEP:.6g}",
            ".param p1_on=": f".param {phases}",
        })
        start = time.monotonic()
        run(deck, folder, "noise_check")
        elapsed = time.monotonic() - start
        print(f"noise_check: transient took {elapsed:.0f} s", flush=True)

        # take the samples at the end of each p1
        record = read_wrdata(folder / "noise_check.dat")
        index = np.rint(vector(record, "time") / (PERIOD / POINTS)).astype(int)
        first = (RELEASE_PERIODS + SETTLE_PERIODS) * POINTS + END_OF_P1
        wanted = first + POINTS * np.arange(SAMPLE_PERIODS)
        rows = np.searchsorted(index, wanted)
        if rows[-1] >= index.size or np.any(index[rows] != wanted):
            raise RecordError("record lacks points at the ends of p1")
        vdd = float(os.environ["SIGNOFF_VDD"])
        if np.any(vector(record, "v(p1e)")[rows] < vdd / 2) or np.any(vector(record, "v(p2e)")[rows] > vdd / 2):
            raise RecordError("a sample falls outside p1")
        agnd = vector(record, "v(agnd)")[rows]
        virtual = vector(record, "v(xdut.vg)")[rows] - agnd
        output = vector(record, "v(vout)")[rows] - agnd
        source = vector(record, "v(xdut.ota_plus)")[rows] - agnd
    except RecordError as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1

    # the estimate for the same source, through the same one-pole sampling
    held = held_source(density)
    white = white_source(density)
    try:
        wide_held = sample_variance(held, feedback, values["gbw_hz"], FS)
        wide_white = sample_variance(white, feedback, values["gbw_hz"], FS)
    except RecordError as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1
    estimate = wide_held + in_band(held)
    response = output_response(feedback, capacitors.f, 1 + capacitors.i + capacitors.p2)
    gain = float(np.sum(response**2))

    measured = float(np.var(virtual))
    measured_output = float(np.var(output))
    print(f"noise_check: the estimate takes {wide_held / estimate * 100:.1f} % of the variance from above fs/2"
          " and the rest as in-band density")
    print(f"density_nv = {density * 1e9:.3f}")
    print(f"closed_loop_khz = {corner / 1e3:.2f}")
    print(f"source_uvrms = {sigma * 1e6:.3f}")
    print(f"source_measured_uvrms = {np.std(source) * 1e6:.3f}")
    print(f"seed = {seed}")
    print(f"samples = {virtual.size}")
    print(f"measured_uvrms = {np.sqrt(measured) * 1e6:.3f}")
    print(f"estimate_uvrms = {np.sqrt(estimate) * 1e6:.3f}")
    print(f"variance_ratio = {measured / estimate:.4f}")
    print(f"standard_error = {standard_error(np.ones(1), virtual.size):.4f}")
    print(f"white_estimate_uvrms = {np.sqrt(wide_white + in_band(white)) * 1e6:.3f}")
    print(f"output_measured_uvrms = {np.sqrt(measured_output) * 1e6:.3f}")
    print(f"output_estimate_uvrms = {np.sqrt(estimate * gain) * 1e6:.3f}")
    print(f"output_variance_ratio = {measured_output / (estimate * gain):.4f}")
    print(f"output_standard_error = {standard_error(response, output.size):.4f}")
    print(f"tran_s = {elapsed:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
