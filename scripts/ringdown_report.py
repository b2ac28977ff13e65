#!/usr/bin/env python3
"""Ring-down of every view at one corner."""

import csv
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGS = ROOT / "build" / "ringdown"

# view, configuration, benches, netlist that signoff must report for it
VIEWS = [
    ("schematic", "signoff/shiftlessbiquad.toml", ["ringdown", "tone"], "schematic"),
    ("sbq_int1 extracted", "signoff/sbq_int1.toml", ["ringdown"], "layout"),
    ("sbq_int2 extracted", "signoff/sbq_int2.toml", ["ringdown"], "layout"),
    ("channel extracted", "signoff/sbq_biquad.toml", ["ringdown"], "layout"),
]

# row, column title, decimals
COLUMNS = [("f0", "f0 (Hz)", 2), ("q", "Q", 3), ("gain", "peak gain (dB)", 2)]

# Two views at a time, one ngspice thread each
JOBS = 2

ROW_STATUS = re.compile(r"^row (?P<row>\w+), (?P<status>\w+)", re.MULTILINE)


@dataclass
class View:
    label: str
    config: str
    benches: list
    netlist: str
    slug: str = ""
    targets: list = field(default_factory=list)
    values: dict = field(default_factory=dict)
    status: dict = field(default_factory=dict)
    where: str = ""
    failure: str = ""

    @property
    def log(self) -> Path:
        return LOGS / f"{self.slug}.log"


def layout_targets(config: Path) -> list:
    """Files under build/ that a configuration's layouts and LVS schematics need."""
    library = tomllib.loads(config.read_text()).get("library", {})
    if not library.get("layout"):
        return []
    targets = []
    for cell in library.get("cells", []):
        for key in ("layout", "schematic"):
            path = library.get(key, "").replace("{cell}", cell)
            if path.startswith("build/") and path not in targets:
                targets.append(path)
    return targets


def last_line(text: str) -> str:
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def build(view: View) -> None:
    """Make the layouts of one view with the Makefile's own targets."""
    if not view.targets:
        return
    command = ["make", "--no-print-directory", *view.targets]
    print(f"ringdown: {view.label}: {shlex.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    view.log.write_text(f"$ {shlex.join(command)}\n{result.stdout}")
    if result.returncode != 0:
        view.failure = f"layout build exited {result.returncode} ({last_line(result.stdout)})"


def simulate(view: View, corner: str, options: list) -> None:
    """Run the ring-down benches of one view and read their rows."""
    if view.failure:
        return
    out = ROOT / "build" / "signoff" / f"ringdown_{view.slug}"
    command = ["signoff", "sim", view.config, *view.benches, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out.relative_to(ROOT)), *options]
    print(f"ringdown: {view.label}: {shlex.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    with view.log.open("a") as handle:
        handle.write(f"$ {shlex.join(command)}\n{result.stdout}")
    if result.returncode != 0:
        view.failure = f"signoff sim exited {result.returncode} ({last_line(result.stdout)})"
        return

    # read the rows, which must come from the view's own netlist
    values = out / "spec" / "values.csv"
    if not values.is_file():
        view.failure = f"no {values.relative_to(ROOT)}"
        return
    with values.open(newline="") as handle:
        rows = {row["row"]: row for row in csv.DictReader(handle)}
    missing = [name for name in ("f0", "q") if name not in rows]
    if missing:
        view.failure = f"no {' or '.join(missing)} row in {values.relative_to(ROOT)}"
        return
    for name, row in rows.items():
        if row["netlist"] != view.netlist:
            view.failure = f"row {name} ran on the {row['netlist']} netlist, not the {view.netlist} one"
            return
    view.values = {name: float(row["value"]) for name, row in rows.items()}
    view.where = rows["f0"]["where"]
    view.status = {match["row"]: match["status"] for match in ROW_STATUS.finditer(result.stdout)}
    print(f"ringdown: {view.label}: done", flush=True)


def cell(view: View, name: str, decimals: int) -> str:
    if name not in view.values:
        return "not run"
    text = f"{view.values[name]:.{decimals}f}"
    status = view.status.get(name)
    return text if status in (None, "met") else f"{text} ({status})"


def main() -> int:
    if len(sys.argv) < 2:
        print("usage: ringdown_report.py CORNER [signoff sim options]", file=sys.stderr)
        return 2
    corner, options = sys.argv[1], sys.argv[2:]
    LOGS.mkdir(parents=True, exist_ok=True)

    # keep the views whose configuration exists
    views = []
    for label, config, benches, netlist in VIEWS:
        path = ROOT / config
        if not path.is_file():
            print(f"ringdown: {label}: no {config}, left out", flush=True)
            continue
        view = View(label, config, benches, netlist, slug=path.stem)
        try:
            view.targets = layout_targets(path)
        except tomllib.TOMLDecodeError as error:
            view.failure = f"{config} does not parse: {error}"
        views.append(view)

    # build the layouts, then run the views two at a time
    for view in views:
        if not view.failure:
            build(view)
    print(f"ringdown: running {len(views)} views at {corner} {' '.join(options)}".rstrip(), flush=True)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        list(pool.map(lambda view: simulate(view, corner, options), views))

    # print one table
    wheres = sorted({view.where for view in views if view.where})
    print()
    print(f"Ring-down at {' and '.join(wheres) if wheres else corner}")
    titles = ["view", *(title for _, title, _ in COLUMNS), "configuration"]
    lines = []
    for view in views:
        if view.failure:
            lines.append([view.label, f"failed: {view.failure}, log in {view.log.relative_to(ROOT)}"])
        else:
            lines.append([view.label, *(cell(view, name, decimals) for name, _, decimals in COLUMNS), view.config])
    widths = [max(len(line[index]) for line in [titles, *lines] if len(line) > index and len(line) > 2)
              for index in range(len(titles))]
    for line in [titles, *lines]:
        if len(line) == 2:
            print(f"{line[0]:<{widths[0]}}  {line[1]}")
        else:
            print("  ".join(f"{text:<{width}}" for text, width in zip(line, widths)).rstrip())
    if any("gain" not in view.values for view in views if not view.failure):
        print("The peak gain comes from the tone bench, which only the schematic configuration holds.")
    failed = [view.label for view in views if view.failure]
    if failed:
        print(f"ringdown: {', '.join(failed)} failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
