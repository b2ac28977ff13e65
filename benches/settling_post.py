"""Settled fraction of p1 for both virtual grounds after the input step."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sbq.bench import LEAST_PHASE, step_time  # noqa: E402
from sbq.fit import RecordError  # noqa: E402
from sbq.record import read_wrdata  # noqa: E402
from sbq.settling import phase_windows, worst_settled_fraction  # noqa: E402

# Band around each virtual ground's value at the end of the phase
BAND = 1e-3

# The end value is read 2 ns ahead of the mid-swing of the falling p1e, because the opening
# switches start to kick the virtual grounds about 0.3 ns before it.
GUARD = 2e-9

GROUNDS = {"v(xdut.xint1.vg)": "vg1", "v(xdut.xint2.vg)": "vg2"}


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        record = read_wrdata(folder / "settling.dat")
        step = step_time(record)
        windows = phase_windows(record, "v(xdut.p1)", "v(xdut.p1e)", after=step, least_width=LEAST_PHASE,
                                guard=GUARD)
        worst = {name: worst_settled_fraction(record, [signal], windows, BAND) for signal, name in GROUNDS.items()}
    except RecordError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    starts = [start for start, _ in windows]
    print(f"phases = {len(windows)}")
    for name, (fraction, _, start) in worst.items():
        print(f"settled_fraction_{name} = {fraction:.4f}")
        print(f"worst_phase_{name} = {starts.index(start) + 1}")
    print(f"settled_fraction = {max(fraction for fraction, _, _ in worst.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
