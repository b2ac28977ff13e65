"""Slew rates of sbq_ota in its integrator, from the step record."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sbq.bench import step_time  # noqa: E402
from sbq.fit import RecordError  # noqa: E402
from sbq.record import read_wrdata, vector  # noqa: E402
from sbq.settling import crossing, slope_between  # noqa: E402

# Rated output swing on either side of agnd
SWING = 0.4

# The slope is taken between 20% and 80% of the rated swing on the side that the output moves to
# (agnd + 0.08 V to agnd + 0.32 V rising, agnd - 0.08 V to agnd - 0.32 V falling). The output
# starts at agnd after the reset, and the falling edge first jumps the wrong way, so its levels
# are taken on the way down. The window stays clear of the sink's triode region at the bottom.
LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8


def edge(record: dict, name: str, sign: int, after: float):
    """Slope magnitude in V/us and the least virtual-ground offset in mV across the window."""
    time = vector(record, "time")
    output = vector(record, f"v(v1_{name})")
    agnd = float(np.mean(vector(record, "v(agnd_source)")))
    first = agnd + sign * LOW_FRACTION * SWING
    second = agnd + sign * HIGH_FRACTION * SWING
    slope = slope_between(time, output, first, second, after)

    # measure how far the pair is driven across the window
    start = crossing(time, output, first, sign > 0, after)
    end = crossing(time, output, second, sign > 0, start)
    inside = (time >= start) & (time <= end)
    offset = np.abs(vector(record, f"v(xint_{name}.vg)") - vector(record, f"v(agnd_{name})"))[inside]
    if offset.size == 0:
        raise RecordError(f"no point of the {name} record between its levels")
    return abs(slope) * 1e-6, float(np.min(offset)) * 1e3


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_wrdata(folder / "slew.dat")
        after = step_time(record, "v(source_fall)")
        rise, rise_offset = edge(record, "rise", +1, after)
        fall, fall_offset = edge(record, "fall", -1, after)
    except RecordError as error:
        print(f"ota_slew: {error}", file=sys.stderr)
        return 1
    print(f"slew_rise_v_per_us = {rise:.4f}")
    print(f"slew_fall_v_per_us = {fall:.4f}")
    print(f"vg_offset_rise_mv = {rise_offset:.1f}")
    print(f"vg_offset_fall_mv = {fall_offset:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
