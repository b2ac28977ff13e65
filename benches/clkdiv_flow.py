"""Divider through the stock flow, then slack at slow and fast."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = Path("sky130hd") / "sbq_clkdiv" / "base"
CORNERS = ["slow", "fast"]


class FlowError(RuntimeError):
    """A flow step or report that gives no figure."""


def run_logged(command: list[str], log: Path, env: dict[str, str] | None = None) -> str:
    with log.open("w") as stream:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return text


def metric(path: Path, key: str) -> int:
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        value = json.loads(path.read_text())[key]
    except (json.JSONDecodeError, KeyError) as error:
        raise FlowError(f"{path}: no {key} ({error})") from error
    if not isinstance(value, int):
        raise FlowError(f"{path}: {key} is {value!r}, not a count")
    return value


def synthesis(path: Path) -> tuple[int, float]:
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    text = path.read_text()
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.MULTILINE)
    area = re.search(r"Chip area for module '\\sbq_clkdiv':\s*([0-9.]+)", text)
    if not cells or not area:
        raise FlowError(f"{path}: no cell count or chip area")
    return int(cells.group(1)), float(area.group(1))


def routed_cells(path: Path) -> int:
    """Logic cells of the routed netlist, with the clock tree and hold buffers, without taps and fill."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    names = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", path.read_text(), re.MULTILINE)
    logic = [name for name in names if not re.match(r"sky130_fd_sc_hd__(tap|fill|decap)", name)]
    if not logic:
        raise FlowError(f"{path}: no cells")
    return len(logic)


def slack(text: str, name: str, log: Path) -> float:
    found = re.findall(rf"^{name} = (-?[0-9.]+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{log}: expected one {name}, found {len(found)}")
    return float(found[0])


def main() -> int:
    if "SIGNOFF_DIR" not in os.environ:
        print("clkdiv_flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / "clkdiv"
    figures = {}
    try:
        # check the tools first
        for tool in ["make", "yosys", "openroad", "sta"]:
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on PATH")

        # run the flow
        print(f"clkdiv_flow: stock flow into {work}", flush=True)
        start = time.monotonic()
        run_logged(["bash", str(ROOT / "scripts" / "clkdiv_flow.sh"), str(work)], folder / "flow.log")
        print(f"clkdiv_flow: flow done in {time.monotonic() - start:.0f} s", flush=True)

        # read routing, antennas and size
        route = work / "logs" / DESIGN / "5_2_route.json"
        figures["route_violations"] = metric(route, "detailedroute__route__drc_errors")
        figures["antenna_violations"] = metric(route, "detailedroute__antenna__violating__nets")
        cells, area = synthesis(work / "reports" / DESIGN / "synth_stat.txt")
        figures["cells"] = cells
        figures["area_um2"] = area
        figures["routed_cells"] = routed_cells(work / "results" / DESIGN / "6_final.v")

        # time each corner alone
        for corner in CORNERS:
            print(f"clkdiv_flow: OpenSTA at {corner}", flush=True)
            log = folder / f"sta_{corner}.log"
            env = dict(os.environ, CORNER=corner, WORK=str(work))
            text = run_logged(["sta", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")], log, env)
            figures[f"setup_slack_{corner}_ns"] = slack(text, "setup_slack_ns", log)
            figures[f"hold_slack_{corner}_ns"] = slack(text, "hold_slack_ns", log)
    except FlowError as error:
        print(f"clkdiv_flow: {error}", file=sys.stderr)
        return 1

    for name in ["route_violations", "antenna_violations"]:
        print(f"{name} = {figures[name]}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area_um2']:.2f}")
    print(f"routed_cells = {figures['routed_cells']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
