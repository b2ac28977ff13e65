"""Sizes of sbq_ota against the sizing script"""

import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "sbq_ota.spice"
SIZES = ["w", "l", "nf", "ad", "as", "pd", "ps"]


def parse_fields(text):
    return dict(re.findall(r"(\w+)=(\S+)", text))


@pytest.fixture(scope="module")
def sizing():
    # Build the tables once if they are missing
    if not (ROOT / "build" / "gmid" / "nfet_01v8_w1_l2.csv").exists():
        print("building gm/ID tables", flush=True)
        subprocess.run([sys.executable, str(ROOT / "scripts" / "gmid_tables.py")], check=True)

    # Read the printed sizes
    print("running size_ota.py", flush=True)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "size_ota.py")],
                            capture_output=True, text=True, check=True)
    devices = {}
    for line in result.stdout.splitlines():
        name, _, rest = line.partition(" ")
        if name != "estimate":
            devices[name] = parse_fields(rest)
    return devices


@pytest.fixture(scope="module")
def cell():
    instances = {}
    for line in CELL.read_text().splitlines():
        if line.startswith("X"):
            body, _, comment = line.partition(";")
            instances[body.split()[0][1:]] = (parse_fields(body), comment.strip())
    return instances


def test_same_devices(sizing, cell):
    assert sorted(sizing) == sorted(cell)


@pytest.mark.parametrize("name", ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "CC1", "CC2", "RZ"])
def test_sizes_match(sizing, cell, name):
    printed = sizing[name]
    fields, comment = cell[name]
    for key in SIZES:
        if key in printed or key in fields:
            assert float(fields.get(key, 1)) == pytest.approx(float(printed.get(key, 1)), abs=1e-9), key
    assert "m" not in fields, "no m= on instances"

    # Quote the chosen gm/ID and length beside each transistor
    if name.startswith("M"):
        quoted = re.match(r"gm/ID ([\d.]+), L ([\d.]+)", comment)
        assert quoted, comment
        assert float(quoted.group(1)) == pytest.approx(float(printed["gmid"]), abs=0.05)
        assert float(quoted.group(2)) == pytest.approx(float(printed["l"]), abs=1e-9)
