"""Batch ngspice runs for command benches."""

import os
import re
import subprocess
from pathlib import Path

from .fit import RecordError

ROOT = Path(__file__).resolve().parents[1]

# Lines that the kit's models need, as signoff's own runs set them
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Longest ngspice run, in seconds, before it counts as hung
RUN_LIMIT = 1800


def bench_deck(template: Path, header: str, netlist: str, replace: dict) -> str:
    """A bench deck made from a plain deck of the project.

    The title line stays first, the corner header and the cell netlist come
    next, includes of project cells become absolute, and each line that starts
    with a key of replace is swapped for its value.
    """
    lines = template.read_text().splitlines()
    body = []
    found = set()
    for line in lines[1:]:
        for start, new in replace.items():
            if line.startswith(start):
                line = new
                found.add(start)
        line = re.sub(r"^\.include\s+cells/", f".include {ROOT}/cells/", line)
        body.append(line)
    missing = set(replace) - found
    if missing:
        raise RecordError(f"{template}: no line starts with {sorted(missing)}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def run(deck: str, folder: Path, name: str) -> str:
    """Runs one deck in folder and returns its log; a failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=folder, env=env,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise RecordError(f"{name}: ngspice did not finish in {RUN_LIMIT} s") from None
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0:
        raise RecordError(f"{name}: ngspice exited {result.returncode}: {result.stderr.strip()[-400:]}")
    for pattern in (r"^\s*Error", r"doAnalyses: TRAN", r"simulation\(s\) aborted", r"Timestep too small"):
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if match:
            raise RecordError(f"{name}: ngspice failed: {text[match.start():match.start() + 200].strip()}")
    return text


def run_sparse(deck: str, folder: Path, name: str) -> str:
    """A run that must have used Sparse, because .noise gives nothing under KLU."""
    log = run(deck, folder, name)
    if re.search(r"Using KLU", log) or not re.search(r"Using SPARSE", log):
        raise RecordError(f"{name}: the run did not use the Sparse solver")
    return log


def log_figures(log: str, names) -> dict:
    """Values of the lines name = number in an ngspice log; a missing or unparsed one raises."""
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE))
    values = {}
    for name in names:
        if name not in found:
            raise RecordError(f"{name} missing from the log")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise RecordError(f"{name} = {found[name]} is not a number") from None
    return values
