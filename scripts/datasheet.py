#!/usr/bin/env python3
"""Datasheet curves from the typical-corner records."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sbq.bench import FS, PERIOD, ringdown_record, step_time  # noqa: E402
from sbq.fit import RecordError, fit_ringdown  # noqa: E402
from sbq.record import read_wrdata, vector  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "typical" / "spec"
IMAGES = ROOT / "doc" / "img"
NOTE = "tt, 1.8 V, 27 C, schematic"


def plot_ringdown():
    record = read_wrdata(RUNS / "ringdown" / "tt" / "ringdown.dat")
    time = vector(record, "time")
    vout = vector(record, "v(vout)")
    start = step_time(record)
    times, samples = ringdown_record(record)
    fit = fit_ringdown(samples, FS)

    # continue the fitted recursion from the first two samples
    model = list(samples[:2])
    for _ in range(len(samples) - 2):
        model.append(fit.a1 * model[-1] + fit.a2 * model[-2] + fit.offset)

    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    shown = time >= start - 2 * PERIOD
    axis.plot((time[shown] - start) * 1e3, vout[shown], color="0.7", linewidth=0.8, label="vout")
    axis.plot((times - start) * 1e3, samples, "o", markersize=3, label="samples, mid p2")
    axis.plot((times - start) * 1e3, model, "-", linewidth=0.8, label=f"fit: {fit.f0_hz:.1f} Hz, Q {fit.q:.2f}")
    axis.set_xlabel("time after the input step (ms)")
    axis.set_ylabel("vout (V)")
    axis.set_title(f"Ring-down after a 0.5 V input step ({NOTE})", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / "ringdown.png")
    print(f"datasheet: wrote doc/img/ringdown.png (f0 {fit.f0_hz:.2f} Hz, Q {fit.q:.3f})")


def plot_loopgain():
    record = read_wrdata(RUNS / "stability" / "tt" / "loopgain.dat")
    frequency = vector(record, "frequency")
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    for name, label in [("ota1p1", "OTA1, p1"), ("ota1p2", "OTA1, p2"), ("ota2p1", "OTA2, p1"), ("ota2p2", "OTA2, p2")]:
        magnitude.semilogx(frequency, 20 * np.log10(vector(record, f"mag_{name}")), linewidth=0.9, label=label)
        phase.semilogx(frequency, vector(record, f"phase_{name}"), linewidth=0.9, label=label)
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title(f"OTA loop gain in its integrator, clocks held ({NOTE})", fontsize=8)
    magnitude.legend(fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(IMAGES / "loopgain.png")
    print("datasheet: wrote doc/img/loopgain.png")


def main() -> int:
    IMAGES.mkdir(parents=True, exist_ok=True)
    try:
        plot_ringdown()
        plot_loopgain()
    except RecordError as error:
        print(f"datasheet: {error}; run make typical first", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
