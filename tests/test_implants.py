"""The implant check, scripts/implants.drc, on sbq_int1 with its planted fault.

The layout is drawn into a patched copy of the scripts under tmp_path, with Magic's device generators.
make gds runs the same check on every drawn cell as it is.
"""
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "switch_row_implant_short.patch"


def draw_and_check(folder, patch):
    shutil.copytree(ROOT / "scripts", folder / "scripts")
    subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)], check=True)
    subprocess.run([sys.executable, "scripts/layout_int1.py", "build/gds/sbq_int1.gds"], cwd=folder,
                   check=True, capture_output=True, timeout=300)
    check = subprocess.run(["klayout", "-b", "-r", "scripts/implants.drc", "-rd", "input=build/gds/sbq_int1.gds"],
                           cwd=folder, capture_output=True, text=True, timeout=300)
    print(check.stdout, flush=True)
    return check


def test_switch_row_without_its_implant_fails(tmp_path):
    check = draw_and_check(tmp_path, FAULT)
    assert check.returncode == 1
    assert "psd.5a: 2 of" in check.stdout
    assert "psd.5a at 120,-20.43 um" in check.stdout and "psd.5a at 133,-20.43 um" in check.stdout
