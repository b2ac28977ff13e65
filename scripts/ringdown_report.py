#!/usr/bin/env python3
"""Pole frequency, Q and peak gain at one corner, each marked by its netlist."""

import csv
import subprocess
import sys
from pathlib import Path

FIGURES = {"ringdown.f0_hz": "f0", "ringdown.q": "Q", "tone.gain_db": "peak gain"}


def main() -> int:
    if len(sys.argv) < 3:
        print("usage: ringdown_report.py CONFIG CORNER [signoff sim options]", file=sys.stderr)
        return 2
    config, corner, options = sys.argv[1], sys.argv[2], sys.argv[3:]
    out = Path("build/signoff/ringdown_report")

    # run both benches at the corner
    print(f"ringdown: running ringdown and tone at {corner} {' '.join(options)}", flush=True)
    command = ["signoff", "sim", config, "ringdown", "tone", "--corner", corner, "--out", str(out), *options]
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
    seen = {}
    with values.open() as handle:
        for row in csv.DictReader(handle):
            figure = row.get("figure") or row.get("row", "")
            seen.setdefault(figure, row)
    printed = 0
    for row in seen.values():
        for key, label in FIGURES.items():
            if row.get("row") in {"f0", "q", "gain"} and key.endswith(row["row"].replace("f0", "f0_hz").replace("gain", "gain_db")):
                print(f"{label} = {row['value']} {row.get('unit', '')} ({row.get('netlist', 'unknown')}, {row.get('where', corner)})")
                printed += 1
    if printed < len(FIGURES):
        print(f"ringdown: {len(FIGURES) - printed} of the figures are missing from {values}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
