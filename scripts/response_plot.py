#!/usr/bin/env python3
"""Response plots for the datasheet: the model against H(z), or tones on the transistors."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sbq.fit import RecordError  # noqa: E402
from sbq.record import read_wrdata, vector  # noqa: E402


def model_plot(record_path: Path, png: str) -> int:
    corner = record_path.parent.name
    try:
        record = read_wrdata(record_path)
        frequency = vector(record, "frequency")
        model = vector(record, "model_db")
        rebuilt = vector(record, "rebuilt_db")
    except RecordError as error:
        print(f"response: {error}", file=sys.stderr)
        return 1

    # Draw the magnitudes and their difference
    figure, (magnitude, error) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True,
                                              gridspec_kw={"height_ratios": [3, 1]})
    magnitude.plot(frequency, rebuilt, "-", linewidth=1.0, label="H(z) with the poles fitted to the transistors")
    magnitude.plot(frequency, model, "o", markersize=2.5, label="model, sampled vout")
    magnitude.set_ylabel("magnitude (dB)")
    magnitude.set_title(f"Real-number model against H(z), {corner} (model and schematic)", fontsize=8)
    magnitude.legend(fontsize=7)
    error.plot(frequency, model - rebuilt, "o-", markersize=2, linewidth=0.6)
    error.set_ylabel("model - H(z) (dB)")
    error.set_xlabel("frequency (Hz)")
    for axis in (magnitude, error):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    worst = float(np.max(np.abs(model - rebuilt)))
    print(f"response: wrote {png} ({corner}, {frequency.size} tones, worst {worst:.4f} dB)")
    return 0


def transistor_plot(folders, png: str) -> int:
    """Tones on the transistors at each corner beside the model's curve and H(z)."""
    figure, (magnitude, error) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True,
                                              gridspec_kw={"height_ratios": [3, 1.5]})
    for index, folder in enumerate(folders):
        corner = folder.name
        colour = f"C{index}"
        try:
            tones = read_wrdata(folder / "response_tones.dat")
            curve = read_wrdata(folder / "response_model.dat")
            frequency = vector(tones, "frequency")
            transistors = vector(tones, "transistors_db")
            at_tones = vector(tones, "model_db")
            rebuilt = vector(tones, "rebuilt_db")
            curve_frequency = vector(curve, "frequency")
            model = vector(curve, "model_db")
            curve_rebuilt = vector(curve, "rebuilt_db")
        except RecordError as error:
            print(f"response: {folder}: {error}", file=sys.stderr)
            return 1
        if index == 0:
            magnitude.plot(curve_frequency, curve_rebuilt, "k--", linewidth=0.8, label=f"H(z), poles fitted at {corner}")
        magnitude.plot(curve_frequency, model, "-", color=colour, linewidth=0.8, label=f"model, {corner}")
        magnitude.plot(frequency, transistors, "o", color=colour, markersize=4, label=f"schematic, {corner}")
        error.plot(frequency, transistors - at_tones, "o-", color=colour, markersize=4, linewidth=0.6,
                   label=corner)
        print(f"response: {corner}: {frequency.size} tones, transistors - H(z) up to"
              f" {np.max(np.abs(transistors - rebuilt)):.2f} dB, transistors - model up to"
              f" {np.max(np.abs(transistors - at_tones)):.3f} dB")
    magnitude.set_ylabel("magnitude (dB)")
    magnitude.set_title("50 mV tones through 1 kOhm, sampled vout: transistors, model and H(z)", fontsize=8)
    magnitude.legend(fontsize=6, ncol=2)
    error.set_ylabel("schematic - model (dB)")
    error.legend(fontsize=6)
    error.set_xlabel("frequency (Hz)")
    for axis in (magnitude, error):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    print(f"response: wrote {png}")
    return 0


def main() -> int:
    if len(sys.argv) != 3:
        print("usage: response_plot.py RUN_FOLDER PNG", file=sys.stderr)
        return 2
    run = Path(sys.argv[1])
    sweeps = sorted(path.parent for path in run.glob("spec/response/*/response_tones.dat"))
    if sweeps:
        order = {"tt": 0, "ss_cold": 1, "ff_hot": 2}
        return transistor_plot(sorted(sweeps, key=lambda folder: order.get(folder.name, 3)), sys.argv[2])
    records = sorted(run.glob("spec/model/*/response.dat"))
    if len(records) != 1:
        print(f"response: expected one model record or a response sweep under {run}", file=sys.stderr)
        return 1
    return model_plot(records[0], sys.argv[2])


if __name__ == "__main__":
    sys.exit(main())
