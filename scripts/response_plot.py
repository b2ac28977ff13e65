#!/usr/bin/env python3
"""Model response against H(z) for the datasheet."""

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


def main() -> int:
    if len(sys.argv) != 3:
        print("usage: response_plot.py RUN_FOLDER PNG", file=sys.stderr)
        return 2
    records = sorted(Path(sys.argv[1]).glob("spec/model/*/response.dat"))
    if len(records) != 1:
        print(f"response: expected one model record under {sys.argv[1]}, found {len(records)}", file=sys.stderr)
        return 1
    corner = records[0].parent.name
    try:
        record = read_wrdata(records[0])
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
    figure.savefig(sys.argv[2])
    worst = float(np.max(np.abs(model - rebuilt)))
    print(f"response: wrote {sys.argv[2]} ({corner}, {frequency.size} tones, worst {worst:.4f} dB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
