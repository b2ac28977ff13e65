"""Clock periods from the release of pd until both OTA outputs settle, as the start-up bench counts them."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sbq.bench import print_settling, settling_after  # noqa: E402
from sbq.fit import RecordError  # noqa: E402
from sbq.record import read_wrdata, vector  # noqa: E402

# Band around each output's final value, and the farthest that a final value may lie from agnd
BAND = 0.01
FINAL_LIMIT = 0.05


def release_time(record: dict) -> float:
    """Time at which pd last falls through half the supply."""
    time, pd = vector(record, "time"), vector(record, "v(pd)")
    half = 0.5 * float(np.max(vector(record, "v(vdd)")))
    falls = np.nonzero((pd[:-1] >= half) & (pd[1:] < half))[0]
    if falls.size == 0:
        raise RecordError("pd is never released")
    i = falls[-1]
    return float(time[i] + (pd[i] - half) * (time[i + 1] - time[i]) / (pd[i] - pd[i + 1]))


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_wrdata(folder / "power_down.dat")
        wake = release_time(record)
        outputs, centre, cycles = settling_after(record, wake, BAND, FINAL_LIMIT)
    except RecordError as error:
        print(f"power_down: {error}", file=sys.stderr)
        return 1
    print_settling(outputs, centre, "wake_cycles", cycles)
    return 0


if __name__ == "__main__":
    sys.exit(main())
