#!/usr/bin/env python3
"""gm/ID tables of the SKY130 1.8 V devices"""

import argparse
import csv
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
OUTPUT = ROOT / "build" / "gmid"

VDD = 1.8
VDS = 0.9
VGS_STEP = 0.01
LENGTHS = [0.5, 1.0, 2.0, 4.0]
WIDTH = 4.0
QUANTITIES = ["id", "gm", "gds", "cgg", "vth"]

# The kit needs HSPICE compatibility and skips its model checks, as in signoff.
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]

# Device kinds and their sweeps (polarity +1 for NMOS, -1 for PMOS)
DEVICES = {
    "nfet_01v8": {"polarity": 1, "widths": {length: WIDTH for length in LENGTHS}},
    "pfet_01v8": {"polarity": -1, "widths": {length: WIDTH for length in LENGTHS}},
    "nfet_01v8_lvt": {"polarity": 1, "widths": {length: WIDTH for length in LENGTHS}},
}

# Unit sink of the bias interface, and the long finger of the second-stage sink
UNITS = [{"kind": "nfet_01v8", "w": 1.0, "l": 2.0}, {"kind": "nfet_01v8", "w": 1.0, "l": 4.0}]


def table_path(kind, width, length):
    return OUTPUT / f"{kind}_w{width:g}_l{length:g}.csv"


def diffusion(width):
    return 0.29 * width, 2 * (width + 0.29)


def build_deck(kind, polarity, devices, data_file):
    lines = [f"gm/ID sweep of {kind}", f".lib {LIBRARY} tt", ".temp 27"]
    if polarity > 0:
        lines += [f"vdrain d 0 {VDS}", "vgate g 0 0", "vbulk b 0 0"]
        source = "0"
    else:
        lines += [f"vsupply s 0 {VDD}", f"vdrain d 0 {VDD - VDS}", f"vgate g 0 {VDD}",
                  f"vbulk b 0 {VDD}"]
        source = "s"
    for index, (width, length) in enumerate(devices):
        area, perimeter = diffusion(width)
        lines.append(f"vsense{index} d d{index} 0")
        lines.append(f"XM{index} d{index} g {source} b sky130_fd_pr__{kind} w={width:g} l={length:g} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    probes = []
    for index in range(len(devices)):
        internal = f"@m.xm{index}.msky130_fd_pr__{kind}"
        probes += [f"{internal}[{name}]" for name in QUANTITIES]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(probes)]
    if polarity > 0:
        lines.append(f"dc vgate 0 {VDD} {VGS_STEP}")
    else:
        lines.append(f"dc vgate {VDD} 0 -{VGS_STEP}")
    lines += [f"wrdata {data_file} " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_kind(kind, polarity, devices):
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "sweep.sp"
        data_file = pathlib.Path(folder) / "sweep.dat"
        deck.write_text(build_deck(kind, polarity, devices, data_file))
        (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                cwd=folder, env=environment, check=False)
        if result.returncode != 0 or not data_file.exists():
            sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
            raise RuntimeError(f"ngspice failed on {kind}")
        rows = [line.split() for line in data_file.read_text().splitlines()]
    header, body = rows[0], [[float(value) for value in row] for row in rows[1:]]
    sweep = [row[0] for row in body]
    for index, (width, length) in enumerate(devices):
        columns = {}
        for name in QUANTITIES:
            position = header.index(f"@m.xm{index}.msky130_fd_pr__{kind}[{name}]")
            columns[name] = [row[position] for row in body]
        write_table(kind, polarity, width, length, sweep, columns)


def write_table(kind, polarity, width, length, sweep, columns):
    path = table_path(kind, width, length)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vgs", "id", "gm", "gds", "cgg", "vth", "gmid", "idw", "gmgds", "ft"])
        for position, gate in enumerate(sweep):
            vgs = gate if polarity > 0 else VDD - gate
            current = abs(columns["id"][position])
            gm = abs(columns["gm"][position])
            gds = abs(columns["gds"][position])
            cgg = abs(columns["cgg"][position])
            if current <= 0 or gds <= 0:
                continue
            ft = gm / (2 * 3.141592653589793 * cgg) if cgg > 0 else 0.0
            writer.writerow([f"{vgs:.4f}", f"{current:.6e}", f"{gm:.6e}", f"{gds:.6e}",
                             f"{cgg:.6e}", f"{abs(columns['vth'][position]):.5f}",
                             f"{gm / current:.5f}", f"{current / width:.6e}",
                             f"{gm / gds:.5f}", f"{ft:.6e}"])
    print(f"  wrote {path.relative_to(ROOT)}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--force", action="store_true", help="rebuild existing tables")
    arguments = parser.parse_args()
    OUTPUT.mkdir(parents=True, exist_ok=True)

    # Collect the devices of each kind
    jobs = {}
    for kind, setup in DEVICES.items():
        jobs[kind] = [(width, length) for length, width in setup["widths"].items()]
    for unit in UNITS:
        jobs[unit["kind"]].append((unit["w"], unit["l"]))

    # Sweep each kind in one ngspice run
    for count, (kind, devices) in enumerate(jobs.items(), start=1):
        missing = [device for device in devices if not table_path(kind, *device).exists()]
        if not missing and not arguments.force:
            print(f"[{count}/{len(jobs)}] {kind}: tables present", flush=True)
            continue
        print(f"[{count}/{len(jobs)}] {kind}: sweeping {len(devices)} devices", flush=True)
        run_kind(kind, DEVICES[kind]["polarity"], devices)
    print("gm/ID tables done", flush=True)


if __name__ == "__main__":
    main()
