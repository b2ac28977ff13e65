"""Divider logic in Icarus: the self-checking bench and the reset test, on the RTL and the flow's netlist."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import GAP, NOMINAL_CAPACITANCE, NOMINAL_DW  # noqa: E402
from sbq.fit import RecordError  # noqa: E402
from sbq.model import MODEL, Amplifier, ModelParameters, capacitor_ratios  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sbq_clkdiv.sv"
NETLIST = ROOT / "build" / "clkdiv" / "results" / "sky130hd" / "sbq_clkdiv" / "base" / "6_final.v"
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
BENCH = ROOT / "benches" / "clkdiv_tb.sv"
RESET_BENCH = ROOT / "benches" / "clkdiv_reset_tb.sv"
ARRAYS = [ROOT / "cells" / "sbq_cap_int1.spice", ROOT / "cells" / "sbq_cap_int2.spice"]

# OTAs as the model bench reads them at tt (signoff sim signoff/shiftlessbiquad.toml model --corner tt)
OTA1 = Amplifier(gain=10 ** (96.7 / 20), gbw_hz=225e3, unity_hz=228.6e3)
OTA2 = Amplifier(gain=10 ** (96.7 / 20), gbw_hz=232e3, unity_hz=228.8e3)

RESET_CODES = (0, 1, 7, 31)
RUN_LIMIT = 300


def run(command, folder: Path, what: str) -> str:
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise RecordError(f"{what}: {command[0]} did not finish in {RUN_LIMIT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{what}.log").write_text(log)
    if result.returncode != 0 or re.search(r"\berror\b|\bfatal\b|\bsorry\b", log, re.IGNORECASE):
        raise RecordError(f"{what}: {command[0]} failed: {log.strip()[-600:]}")
    return log


def figure(log: str, name: str, what: str) -> int:
    values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    if len(values) != 1:
        raise RecordError(f"{what}: {len(values)} lines of '{name} = N', expected one")
    return int(values[0])


def compile_bench(folder: Path, name: str, top: str, sources, gate_level: bool, options=()) -> Path:
    image = folder / f"{name}.vvp"
    defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"] if gate_level else []
    run(["iverilog", "-g2012", *defines, "-I", str(MODEL.parent), "-o", str(image), "-s", top, *options,
         *map(str, sources)], folder, f"{name}_compile")
    return image


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "clkdiv_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RecordError(f"{tool} is not on the PATH")
        for path in (NETLIST, CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"):
            if not path.is_file():
                raise RecordError(f"{path} is missing (make divider builds the netlist)")

        # model parameters from the arrays as drawn in the schematics, with the model bench's nominal MIM constants
        text = "".join(path.read_text() for path in ARRAYS)
        parameters = ModelParameters(capacitor_ratios(text, NOMINAL_DW, NOMINAL_CAPACITANCE), OTA1, OTA2, GAP)
        views = {"rtl": [RTL], "netlist": [NETLIST, CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]}

        failures = {}
        unknown = {}
        for view, design in views.items():
            gate_level = view == "netlist"

            # self-checking bench with both models
            print(f"clkdiv: self-checking bench on the {view}", flush=True)
            image = compile_bench(folder, f"bench_{view}", "sbq_clkdiv_tb", [*design, MODEL, BENCH], gate_level,
                                  parameters.plusargs("sbq_clkdiv_tb"))
            log = run(["vvp", "-n", str(image)], folder, f"bench_{view}")
            for line in log.splitlines():
                if line.startswith(("FAIL", "model", "checked")):
                    print(f"clkdiv: {view}: {line}", flush=True)
            failures[view] = figure(log, "failures", f"bench_{view}")
            f0 = {code: re.search(rf"^f0_b_code{code}_hz = ([-\d.]+)$", log, re.MULTILINE) for code in (1, 7, 31)}

            # reset test from power-up, rst held from the start or asserted on unknown flops
            image = compile_bench(folder, f"reset_{view}", "sbq_clkdiv_reset_tb", [*design, RESET_BENCH],
                                  gate_level)
            unknown[view] = 0
            for code in RESET_CODES:
                for late in (False, True):
                    name = f"reset_{view}_code{code}{'_late' if late else ''}"
                    log = run(["vvp", "-n", str(image), f"+code={code}", *(["+late"] if late else [])], folder, name)
                    unknown[view] += figure(log, "unknown_outputs", name)
                    failures[view] += figure(log, "failures", name)
            print(f"clkdiv: reset test on the {view}: {unknown[view]} unknown outputs", flush=True)
    except RecordError as error:
        print(f"clkdiv: {error}", file=sys.stderr)
        return 1

    for code, match in f0.items():
        if match:
            print(f"f0_b_code{code}_hz = {match.group(1)}")
    for view in views:
        print(f"failures_{view} = {failures[view]}")
        print(f"unknown_outputs_{view} = {unknown[view]}")
    print(f"failures = {sum(failures.values())}")
    print(f"unknown_outputs = {sum(unknown.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
