"""Response towards fs/2 on the transistors against the model and H(z)."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from sbq.bench import FS, PERIOD, LEAST_PHASE, ringdown_samples  # noqa: E402
from sbq.figures import gain_db  # noqa: E402
from sbq.fit import RecordError, fit_ringdown, fit_tone  # noqa: E402
from sbq.model import ModelParameters, rebuilt_response, run_model  # noqa: E402
from sbq.ngspice import ROOT, bench_deck, run  # noqa: E402
from sbq.record import read_wrdata, sample_in_phase  # noqa: E402

from model import GAP, amplifiers, model_ringdown, model_sweep  # noqa: E402

TEMPLATE = ROOT / "benches" / "ringdown.sp"
AMPLITUDE = 0.05
RINGDOWN_PERIODS = 24
TONE_START = 3
TONE_PERIODS = 32

# Tones of the sign-off run; make response_transistors sets SBQ_RESPONSE_HZ for its sweep
TONES_HZ = [3000.0]

# Model curve drawn beside a sweep
CURVE_HZ = np.geomspace(150.0, 3950.0, 61)


def tones() -> list:
    text = os.environ.get("SBQ_RESPONSE_HZ", "")
    if not text:
        return TONES_HZ
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        raise RecordError(f"SBQ_RESPONSE_HZ={text!r} is not a list of frequencies") from None
    if not all(0 < value < FS / 2 for value in values):
        raise RecordError(f"SBQ_RESPONSE_HZ={text!r} holds a tone outside 0 to fs/2")
    return values


def transistor_poles(folder: Path, header: str, netlist: str):
    deck = bench_deck(TEMPLATE, header, netlist,
                      {".param stop=": f".param stop={{{7 + RINGDOWN_PERIODS + 0.1}*period}}"})
    run(deck, folder, "response_ringdown")
    return fit_ringdown(ringdown_samples(read_wrdata(folder / "ringdown.dat")), FS)


def transistor_tone(folder: Path, header: str, netlist: str, frequency: float, pole: complex) -> float:
    """Sampled output amplitude for the tone, which starts at TONE_START periods with zero phase."""
    name = f"response_{frequency:.0f}"
    source = f"vinput in_source 0 sin({{vagnd}} {AMPLITUDE} {frequency:.6f} {TONE_START * PERIOD:.9g} 0)"
    stop = f".param stop={{{TONE_START + TONE_PERIODS + 0.1}*period}}"
    deck = bench_deck(TEMPLATE, header, netlist, {".param stop=": stop, "vinput ": source})
    deck = deck.replace("ringdown.dat", f"{name}.dat")
    run(deck, folder, name)
    _, samples = sample_in_phase(read_wrdata(folder / f"{name}.dat"), "v(vout)", "v(xdut.p2)",
                                 after=TONE_START * PERIOD, least_width=LEAST_PHASE)
    if len(samples) < TONE_PERIODS - 1:
        raise RecordError(f"{name} holds {len(samples)} periods, expected {TONE_PERIODS}")
    return fit_tone(samples, FS, frequency, pole).amplitude


def model_tone(parameters: ModelParameters, folder: Path, frequency: float, pole: complex) -> float:
    """The same tone into the model: its value and slope at the end of each p1."""
    count = TONE_START + TONE_PERIODS
    reset = (np.arange(count) < TONE_START).astype(int)
    time = (np.arange(count) + 0.5) * PERIOD - TONE_START * PERIOD
    running = np.arange(count) >= TONE_START
    phase = 2 * np.pi * frequency * time
    vh = np.where(running, AMPLITUDE * np.sin(phase), 0.0)
    slope = np.where(running, AMPLITUDE * 2 * np.pi * frequency * np.cos(phase), 0.0)
    _, vout = run_model(parameters, reset, vh, slope, folder, f"model_tone_{frequency:.0f}")
    return fit_tone(vout[TONE_START:], FS, frequency, pole).amplitude


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    rows = []
    try:
        frequencies = tones()

        # fit both sets of poles
        print("response: OTA open-loop AC and MIM units", flush=True)
        capacitors, ota1, ota2 = amplifiers(folder, header, netlist)
        parameters = ModelParameters(capacitors, ota1, ota2, GAP)
        print(f"response: ring-down of {RINGDOWN_PERIODS} periods", flush=True)
        poles = transistor_poles(folder, header, netlist)
        model = model_ringdown(parameters, folder)
        print(f"response: transistors f0 {poles.f0_hz:.3f} Hz, Q {poles.q:.3f}; model f0 {model.f0_hz:.3f} Hz,"
              f" Q {model.q:.3f}", flush=True)

        # play each tone on both
        for frequency in frequencies:
            print(f"response: {AMPLITUDE * 1e3:.0f} mV tone at {frequency:g} Hz", flush=True)
            transistors = gain_db(transistor_tone(folder, header, netlist, frequency, poles.pole), AMPLITUDE)
            modelled = gain_db(model_tone(parameters, folder, frequency, model.pole), AMPLITUDE)
            rebuilt = 20 * np.log10(rebuilt_response(poles.a1, poles.a2, [frequency], FS)[0])
            print(f"response: {frequency:g} Hz transistors {transistors:.3f} dB, model {modelled:.3f} dB,"
                  f" H(z) {rebuilt:.3f} dB", flush=True)
            rows.append((frequency, transistors, modelled, rebuilt))
    except RecordError as error:
        print(f"response: {error}", file=sys.stderr)
        return 1

    with open(folder / "response_tones.dat", "w") as record:
        record.write("frequency transistors_db model_db rebuilt_db\n")
        for row in rows:
            record.write(" ".join(f"{value:.6e}" for value in row) + "\n")

    # draw the model's curve for a sweep
    if len(rows) > 1:
        try:
            curve = model_sweep(parameters, model.pole, folder, CURVE_HZ)
        except RecordError as error:
            print(f"response: {error}", file=sys.stderr)
            return 1
        rebuilt = rebuilt_response(poles.a1, poles.a2, CURVE_HZ, FS)
        with open(folder / "response_model.dat", "w") as record:
            record.write("frequency model_db rebuilt_db\n")
            for f, m, r in zip(CURVE_HZ, curve, rebuilt):
                record.write(f"{f:.6e} {20 * np.log10(m):.6e} {20 * np.log10(r):.6e}\n")

    # figures of the first tone, others with their frequency in the name
    for index, (frequency, transistors, modelled, rebuilt) in enumerate(rows):
        suffix = "" if index == 0 else f"_{frequency:.0f}"
        print(f"gain_db{suffix} = {transistors:.4f}")
        print(f"model_gain_db{suffix} = {modelled:.4f}")
        print(f"rebuilt_gain_db{suffix} = {rebuilt:.4f}")
        print(f"error_db{suffix} = {abs(transistors - rebuilt):.4f}")
        print(f"model_gap_db{suffix} = {abs(transistors - modelled):.4f}")
    print(f"tone_hz = {rows[0][0]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
