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
from sbq.model import (Capacitors, capacitor_areas, capacitor_ratios, input_capacitance, mim_constants,  # noqa: E402
                       with_ota_input)
from sbq.ngspice import ROOT, bench_deck, log_figures, run, run_sparse  # noqa: E402
from sbq.noise import OtaNoise, feedback_factors, read_input_noise, sample_variance  # noqa: E402
from sbq.record import read_wrdata, vector  # noqa: E402

from noise import LARGE_UM, OTA_DECK, SMALL_UM  # noqa: E402

CLOCK_DECK = ROOT / "benches" / "noise_clocks.sp"
TEMPLATE = ROOT / "benches" / "noise_check.sp"
NOISY = "noisy_integrator"

# OTA and output of each integrator, the load on that output and the servo gain back into its other input
# sbq_int1 has no DC path of its own outside the filter, so the OTA's offset of a few mV would ramp v1 by
# CC/CA times that each period into a rail. The bench therefore feeds -v1/24 into its vout input, which
# holds v1 about 24 times the offset from agnd and settles in about 20 periods.
CELLS = {
    "sbq_int1": ("OTA1", "v1", "8p", 1 / 24),
    "sbq_int2": ("OTA2", "vout", "2p", 0.0),
}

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


def noisy_integrator(text: str, cell: str, sigma: float) -> str:
    """An integrator cell with a held Gaussian source in series with its OTA's + input."""
    found = 0
    body = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            line = line.replace(cell, NOISY, 1)
        elif fields[:2] == [".ends", cell]:
            line = f".ends {NOISY}"
        elif fields and fields[-1] == "sbq_ota":
            if fields[1] != "agnd":
                raise RecordError(f"{cell}: OTA + input is {fields[1]}, not agnd")
            found += 1
            line = " ".join([fields[0], "ota_plus", *fields[2:]])
            body.append(f"vnoise ota_plus agnd dc 0 trrandom(2 {STEP:.6g} 0 {sigma:.6g} 0)")
        body.append(line)
    if found != 1:
        raise RecordError(f"{cell}: expected one sbq_ota instance, found {found}")
    if not any(line.startswith(f".subckt {NOISY} ") for line in body):
        raise RecordError(f"no subcircuit {cell} in the cell's netlist")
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


def charge_equation(cell: str, k: Capacitors, servo: float) -> tuple:
    """Feedback factor in p1, leak, kept share and carried weight of one integrator's own charge equation.

    A noise sample a at the OTA input moves the output y as
    (1 + leak) y[n] = kept (y[n-1] - carried a[n-1]) + a[n] / feedback,
    where kept is 1 less the share that the bench's servo takes back through CC each period. The servo
    also passes the sample at the end of p2, with a weight of servo c carried, and that term is left out.
    """
    ota1, ota2 = feedback_factors(k)
    if cell == "sbq_int1":
        return ota1, 0.0, 1 - servo * k.c, 1 + k.g + k.p1
    if cell == "sbq_int2":
        if servo:
            raise RecordError("sbq_int2 takes no servo, because CF gives it a DC path")
        return ota2, k.f, 1.0, 1 + k.i + k.p2
    raise RecordError(f"no charge equation for {cell}")


def output_response(feedback: float, leak: float, kept: float, carried: float) -> np.ndarray:
    """Output at the ends of p1 after a unit noise sample at the OTA input."""
    count = 4000
    output = np.zeros(count)
    output[0] = 1 / feedback / (1 + leak)
    output[1] = kept * (output[0] - carried) / (1 + leak)
    for n in range(2, count):
        output[n] = kept * output[n - 1] / (1 + leak)
    return output


def step_response(response: np.ndarray) -> np.ndarray:
    """Change of the output from one sample to the next after a unit noise sample."""
    return np.diff(response, prepend=0.0)


def standard_error(response: np.ndarray, count: int) -> float:
    """Relative standard error of a variance from count samples of white noise through a response."""
    correlation = np.correlate(response, response, "full")
    correlation /= np.max(correlation)
    return float(np.sqrt(2 * np.sum(correlation**2) / count))


def main() -> int:
    if len(sys.argv) != 2 or sys.argv[1] not in CELLS:
        print(f"usage: noise_check.py {{{','.join(CELLS)}}}", file=sys.stderr)
        return 2
    cell = sys.argv[1]
    ota_name, output_name, load, servo = CELLS[cell]
    label = f"noise_check {cell}"
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        # measure the OTA's input noise and unity-gain frequency as the estimate does
        print(f"{label}: OTA open-loop AC and .noise", flush=True)
        log = run_sparse(bench_deck(OTA_DECK, header, netlist, {}), folder, "noise_ota")
        values = log_figures(log, ["gbw_hz", "gain_db", "c_small", "c_large", "c_input", "vout_op"])
        offset = values["vout_op"] - float(os.environ["SIGNOFF_VAGND"])
        ota = read_input_noise(folder / "ota_noise.dat")
        density = float(np.sqrt(ota.on([SIZING_HZ]))[0])
        dw, per_area = mim_constants(values["c_small"], values["c_large"], SMALL_UM, LARGE_UM)
        text = Path(netlist).read_text()
        areas, _ = capacitor_areas(text, dw)
        capacitors = with_ota_input(capacitor_ratios(text, dw, per_area), input_capacitance(values["c_input"]),
                                    per_area * areas["ca"], per_area * areas["cb"])
        feedback, leak, kept, carried = charge_equation(cell, capacitors, servo)
        corner = feedback * values["gbw_hz"]
        print(f"{label}: OTA input noise {density * 1e9:.2f} nV/rtHz at {SIZING_HZ / 1e3:g} kHz,"
              f" unity gain at {values['gbw_hz'] / 1e3:.1f} kHz, {ota_name} feedback {feedback:.4f},"
              f" closed loop at {corner / 1e3:.1f} kHz, offset {offset * 1e3:.2f} mV", flush=True)

        # time the phases of sbq_clkgen
        print(f"{label}: edges of sbq_clkgen", flush=True)
        delays = log_figures(run(bench_deck(CLOCK_DECK, header, netlist, {}), folder, "noise_clocks"), DELAYS)
        late = [name for name, delay in delays.items() if not 0 < delay < 1e-6]
        if late:
            raise RecordError(f"sbq_clkgen edges out of range: {', '.join(late)}")
        phases = " ".join(f"{name}={delays[name] * 1e9:.2f}n" for name in DELAYS)
        print(f"{label}: {phases}", flush=True)

        # size the held source so that its density matches the OTA's
        sigma = density / np.sqrt(2 * STEP)
        cell_text = (ROOT / "cells" / f"{cell}.spice").read_text()
        (folder / f"{NOISY}.spice").write_text(noisy_integrator(cell_text, cell, sigma))
        periods = RELEASE_PERIODS + SETTLE_PERIODS + SAMPLE_PERIODS
        seed = header_seed(Path(header).read_text())
        print(f"{label}: source of {sigma * 1e6:.2f} uV rms held for {STEP * 1e9:.0f} ns, seed {seed},"
              f" {periods} periods", flush=True)

        # run the integrator with its clocks
        deck = bench_deck(TEMPLATE, header, netlist, {
            ".param stop=": f".param stop={{{periods}*period}}",
            ".param step=": f".param step={STEP:.6g}",
            ".param load=": f".param load={load}",
            ".param servo=": f".param servo={servo:.6g}",
            ".param p1_on=": f".param {phases}",
        })
        start = time.monotonic()
        run(deck, folder, "noise_check")
        elapsed = time.monotonic() - start
        print(f"{label}: transient took {elapsed:.0f} s", flush=True)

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
        output = vector(record, "v(out)")[rows] - agnd
        source = vector(record, "v(xdut.ota_plus)")[rows] - agnd
        np.savetxt(folder / "noise_samples.dat", np.column_stack([virtual, output, source]),
                   header="vg out source, less agnd, at the end of each p1 (V)")
    except RecordError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    # the estimate for the same source, through the same one-pole sampling
    held = held_source(density)
    white = white_source(density)
    try:
        wide_held = sample_variance(held, feedback, values["gbw_hz"], FS)
        wide_white = sample_variance(white, feedback, values["gbw_hz"], FS)
    except RecordError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    estimate = wide_held + in_band(held)

    # compare the output by its steps, whose variance is far steadier than that of the slowly wandering level
    steps = step_response(output_response(feedback, leak, kept, carried))
    gain = float(np.sum(steps**2))
    measured = float(np.var(virtual))
    measured_output = float(np.var(np.diff(output)))

    print(f"{label}: the estimate takes {wide_held / estimate * 100:.1f} % of the variance from above fs/2"
          " and the rest as in-band density")
    print(f"{label}: {output_name} moved by {(output[-1] - output[0]) * 1e3:.3f} mV over the samples,"
          f" and sits {np.mean(output) * 1e3:.3f} mV from agnd on average")
    print(f"density_nv = {density * 1e9:.3f}")
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"feedback = {feedback:.4f}")
    print(f"kept = {kept:.4f}")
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
    print(f"output_standard_error = {standard_error(steps, output.size - 1):.4f}")
    print(f"output_mean_mv = {np.mean(output) * 1e3:.4f}")
    print(f"tran_s = {elapsed:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
