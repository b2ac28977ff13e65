"""Clock periods from the end of the supply ramp until both OTA outputs settle."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sbq.bench import LEAST_PHASE  # noqa: E402
from sbq.figures import settle_cycles  # noqa: E402
from sbq.fit import RecordError  # noqa: E402
from sbq.record import first_crossing, read_wrdata, sample_in_phase, vector  # noqa: E402

# Band around each output's final value, and the farthest that a final value may lie from agnd
BAND = 0.01
FINAL_LIMIT = 0.05


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_wrdata(folder / "startup.dat")
        supply = vector(record, "v(vdd)")
        ramp_end = first_crossing(record, "v(vdd)", 0.999 * float(np.max(supply)))
        outputs = []
        for signal in ("v(xdut.v1)", "v(vout)"):
            times, values = sample_in_phase(record, signal, "v(xdut.p2)", after=ramp_end, least_width=LEAST_PHASE)
            outputs.append(values)
        centre = np.interp(times, vector(record, "time"), vector(record, "v(agnd)"))
        cycles = settle_cycles(outputs, centre, BAND, final_limit=FINAL_LIMIT)
    except RecordError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"periods_recorded = {len(outputs[0])}")
    print(f"v1_final_offset_mv = {1e3 * abs(np.mean(outputs[0][-4:]) - np.mean(centre[-4:])):.3f}")
    print(f"vout_final_offset_mv = {1e3 * abs(np.mean(outputs[1][-4:]) - np.mean(centre[-4:])):.3f}")
    print(f"settle_cycles = {cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
