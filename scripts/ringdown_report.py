#!/usr/bin/env python3
"""Pole frequency, Q and peak gain at one corner, each marked by its netlist."""

import csv
import subprocess
import sys
from pathlib import Path

ROWS = {"f0": "f0", "q": "Q", "gain": "peak gain"}


def main() -> int:
    if len(sys.argv) < 3:
        print("usage: ringdown_report.py CONFIG CORNER [signoff sim options]", file=sys.stderr)
        return 2
    config, corner, options = sys.argv[1], sys.argv[2], sys.argv[3:]
    out = Path("build/signoff/ringdown_report")

    # run both benches at the corner
    print(f"ringdown: running ringdown and tone at {corner} {' '.join(options)}", flush=True)
    command = ["signoff", "sim", config, "ringdown", "tone", "--corner", corner, "--samples", "0",
               "--out", str(out), *options]
    result = subprocess.run(command, text=True, capture_output=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        return result.returncode

    # print each figure with the netlist it came from
    values = out / "spec" / "values.csv"
    if not values.is_file():
        print(f"ringdown: {values} is missing", file=sys.stderr)
        return 1
    with values.open() as handle:
        rows = {row["row"]: row for row in csv.DictReader(handle)}
    missing = [name for name in ROWS if name not in rows]
    if missing:
        print(f"ringdown: {', '.join(missing)} missing from {values}", file=sys.stderr)
        return 1
    for name, label in ROWS.items():
        row = rows[name]
        print(f"{label} = {row['value']} {row['unit']} ({row['netlist']}, {row['where']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
