"""Pole frequency and Q from the ring-down record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sbq.bench import FS, ringdown_samples  # noqa: E402
from sbq.fit import RecordError, fit_ringdown  # noqa: E402
from sbq.record import read_wrdata  # noqa: E402


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_wrdata(folder / "ringdown.dat")
        samples = ringdown_samples(record)
        fit = fit_ringdown(samples, FS)
    except RecordError as error:
        print(f"ringdown: {error}", file=sys.stderr)
        return 1
    print(f"samples = {len(samples)}")
    print(f"ringing_mv = {1e3 * (max(samples) - min(samples)) / 2:.3f}")
    print(f"f0_hz = {fit.f0_hz:.4f}")
    print(f"q = {fit.q:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
