"""Clock periods from the end of the supply ramp until both OTA outputs settle."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sbq.bench import print_settling, settling_after  # noqa: E402
from sbq.fit import RecordError  # noqa: E402
from sbq.record import first_crossing, read_wrdata, vector  # noqa: E402

# Band around each output's final value, and the farthest that a final value may lie from agnd
BAND = 0.01
FINAL_LIMIT = 0.05


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_wrdata(folder / "startup.dat")
        supply = vector(record, "v(vdd)")
        ramp_end = first_crossing(record, "v(vdd)", 0.999 * float(np.max(supply)))
        outputs, centre, cycles = settling_after(record, ramp_end, BAND, FINAL_LIMIT)
    except RecordError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print_settling(outputs, centre, "settle_cycles", cycles)
    return 0


if __name__ == "__main__":
    sys.exit(main())
