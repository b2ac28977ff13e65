"""Real-number model against the transistors."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sbq.bench import FS, PERIOD, ringdown_samples  # noqa: E402
from sbq.figures import error_pct  # noqa: E402
from sbq.fit import RecordError, fit_ringdown, fit_tone  # noqa: E402
from sbq.model import (Amplifier, ModelParameters, capacitor_areas, capacitor_ratios, input_capacitance,  # noqa: E402
                       mim_constants, read_ota_record, rebuilt_response, run_model, with_ota_input)
from sbq.ngspice import ROOT, bench_deck, log_figures, run  # noqa: E402
from sbq.record import read_wrdata  # noqa: E402

OTA_DECK = ROOT / "benches" / "model_ota.sp"
RINGDOWN_DECK = ROOT / "benches" / "ringdown.sp"

# Ring-down as in the ringdown bench: reset for three periods, input step in period 7, 32 periods after it
RESET_PERIODS = 3
STEP_PERIOD = 7
RINGDOWN_PERIODS = 32
STEP = 0.5

# Sweep of the model's sampled output
SWEEP_LOW = 200.0
SWEEP_HIGH = 3000.0
TONE = 0.05
TONE_PERIODS = 400
TONE_SKIP = 100

# Each integrator settles for the whole of p1, less the non-overlap gaps and early edges
GAP = 100e-9

# Estimated loads beside the capacitors: bottom plates, wires and the bench's 2 pF on vout
WIRE_LOAD = 0.1e-12
BENCH_LOAD = 2e-12
NOMINAL_DW = 0.15
NOMINAL_CAPACITANCE = 2e-15


def amplifiers(folder: Path, header: str, netlist: str):
    """Capacitor ratios and OTA parameters at this corner."""
    # Size the p1 loads with the nominal MIM constants, because the load only moves the second pole
    text = Path(netlist).read_text()
    areas, _ = capacitor_areas(text, NOMINAL_DW)
    farad = {name: area * NOMINAL_CAPACITANCE for name, area in areas.items()}
    around1 = farad["cc"] + farad["cg"]
    feedback2 = farad["cb"] + farad["cf"]
    around2 = farad["cd"] + farad["ci"]
    load1 = farad["ca"] * around1 / (farad["ca"] + around1) + farad["cd"] + WIRE_LOAD
    load2 = feedback2 * around2 / (feedback2 + around2) + BENCH_LOAD + WIRE_LOAD

    deck = bench_deck(OTA_DECK, header, netlist, {"cload1 ": f"cload1 out1 0 {load1:.4e}",
                                                   "cload2 ": f"cload2 out2 0 {load2:.4e}",
                                                   "cload3 ": f"cload3 out3 0 {load1:.4e}"})
    log = run(deck, folder, "model_ota")
    measured = log_figures(log, ["c_small", "c_large", "c_input"])
    dw, per_area = mim_constants(abs(measured["c_small"]) / (2 * np.pi * 1e3),
                                 abs(measured["c_large"]) / (2 * np.pi * 1e3), 10.0, 20.0)
    ota1 = read_ota_record(folder / "ota1.dat", "gain1_db")
    ota2 = read_ota_record(folder / "ota2.dat", "gain2_db")

    # Add the OTA's input capacitance to each virtual ground, because CD samples v1 before OTA1 has recovered it
    input_farad = input_capacitance(measured["c_input"])
    areas, _ = capacitor_areas(text, dw)
    capacitors = with_ota_input(capacitor_ratios(text, dw, per_area), input_farad, per_area * areas["ca"],
                                per_area * areas["cb"])
    print(f"model: MIM dw {dw * 1e3:.1f} nm, {per_area * 1e15:.4f} fF/um2; p1 loads {load1 * 1e12:.2f} pF (OTA1),"
          f" {load2 * 1e12:.2f} pF (OTA2); OTA input {input_farad * 1e12:.3f} pF", flush=True)
    return capacitors, ota1, ota2


def transistor_ringdown(folder: Path, header: str, netlist: str):
    deck = bench_deck(RINGDOWN_DECK, header, netlist, {})
    run(deck, folder, "ringdown")
    return fit_ringdown(ringdown_samples(read_wrdata(folder / "ringdown.dat")), FS)


def model_ringdown(parameters: ModelParameters, folder: Path):
    count = STEP_PERIOD + RINGDOWN_PERIODS
    reset = (np.arange(count) < RESET_PERIODS).astype(int)
    vh = np.where(np.arange(count) >= STEP_PERIOD, STEP / 2, -STEP / 2)
    _, vout = run_model(parameters, reset, vh, np.zeros(count), folder, "model_ringdown")
    return fit_ringdown(vout[STEP_PERIOD:], FS)


def sweep_frequencies(centre: float) -> np.ndarray:
    frequency = np.unique(np.round(np.r_[np.geomspace(SWEEP_LOW, SWEEP_HIGH, 41),
                                         np.linspace(centre - 150, centre + 150, 31)], 3))
    return frequency[(frequency >= SWEEP_LOW) & (frequency <= SWEEP_HIGH)]


def model_sweep(parameters: ModelParameters, pole: complex, folder: Path, frequency) -> np.ndarray:
    """Sampled-output magnitude of the model, one tone at a time, from one Icarus run."""
    n = np.arange(TONE_PERIODS)
    reset = np.tile((n < 2).astype(int), len(frequency))
    vh = np.concatenate([TONE * np.sin(2 * np.pi * f * n / FS) for f in frequency])
    slope = np.concatenate([TONE * 2 * np.pi * f * np.cos(2 * np.pi * f * n / FS) for f in frequency])
    _, vout = run_model(parameters, reset, vh, slope, folder, "model_sweep")
    magnitude = []
    for index, f in enumerate(frequency):
        samples = vout[index * TONE_PERIODS + TONE_SKIP:(index + 1) * TONE_PERIODS]
        magnitude.append(fit_tone(samples, FS, f, pole).amplitude / TONE)
    return np.array(magnitude)


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        # OTA parameters and capacitor ratios
        print("model: OTA open-loop AC and MIM units", flush=True)
        capacitors, ota1, ota2 = amplifiers(folder, header, netlist)
        parameters = ModelParameters(capacitors, ota1, ota2, GAP)
        print(f"model: c {capacitors.c:.5f}, g {capacitors.g:.5f}, d {capacitors.d:.5f}, f {capacitors.f:.5f},"
              f" i {capacitors.i:.5f}, p1 {capacitors.p1:.5f}, p2 {capacitors.p2:.5f}", flush=True)
        print(f"model: gm1 / Cm of OTA1 {ota1.unity_hz / 1e3:.2f} kHz, OTA2 {ota2.unity_hz / 1e3:.2f} kHz", flush=True)

        # transistors
        print(f"model: transistor ring-down of {RINGDOWN_PERIODS} periods", flush=True)
        transistors = transistor_ringdown(folder, header, netlist)
        print(f"model: transistors (schematic) f0 {transistors.f0_hz:.3f} Hz, Q {transistors.q:.4f}", flush=True)

        # model ring-down and sweep
        model = model_ringdown(parameters, folder)
        print(f"model: model f0 {model.f0_hz:.3f} Hz, Q {model.q:.4f}", flush=True)
        frequency = sweep_frequencies(transistors.f0_hz)
        magnitude = model_sweep(parameters, model.pole, folder, frequency)
        rebuilt = rebuilt_response(transistors.a1, transistors.a2, frequency, FS)
        error_db = 20 * np.log10(magnitude / rebuilt)
        worst = int(np.argmax(np.abs(error_db)))
        print(f"model: sweep of {frequency.size} tones, worst {error_db[worst]:+.4f} dB at {frequency[worst]:.1f} Hz",
              flush=True)
        with open(folder / "response.dat", "w") as record:
            record.write("frequency model_db rebuilt_db\n")
            for f, m, r in zip(frequency, magnitude, rebuilt):
                record.write(f"{f:.6e} {20 * np.log10(m):.6e} {20 * np.log10(r):.6e}\n")
        f0_error = error_pct(model.f0_hz, transistors.f0_hz)
        q_error = error_pct(model.q, transistors.q)
    except RecordError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"f0_err_pct = {f0_error:.5f}")
    print(f"q_err_pct = {q_error:.5f}")
    print(f"response_err_db = {abs(error_db[worst]):.5f}")
    print(f"model_f0_hz = {model.f0_hz:.4f}")
    print(f"model_q = {model.q:.5f}")
    print(f"transistor_f0_hz = {transistors.f0_hz:.4f}")
    print(f"transistor_q = {transistors.q:.5f}")
    for name, ota in (("ota1", ota1), ("ota2", ota2)):
        print(f"{name}_gain_db = {20 * np.log10(ota.gain):.3f}")
        print(f"{name}_gbw_mhz = {ota.gbw_hz / 1e6:.4f}")
        print(f"{name}_unity_khz = {ota.unity_hz / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
