#!/usr/bin/env python3
"""Device sizes of the two-stage Miller OTA sbq_ota from the gm/ID tables"""

import bisect
import csv
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"

# Budgets
GAIN_MIN_DB = 75.0
UGF_MIN_HZ = 0.5e6
SUPPLY_MAX_A = 12e-6
PHASE_MARGIN_TARGET_DEG = 65.0

# Bias interface: vbn gives 1 uA in a W = 1 um, L = 2 um nfet_01v8
UNIT_CURRENT = 1e-6
UNIT_LENGTH = 2.0

# Choices
TABLE_WIDTH = 4
# Sinks are drawn as 1 um fingers, because a single wide device falls into another model bin
# and carries about 30 % more current than its multiple of the unit.
TAIL_UNITS = 3
SINK_UNITS = 8
PAIR_LENGTH = 2.0
PAIR_GMID = 22.0
MIRROR_LENGTH = 1.0
MIRROR_GMID = 15.0
UGF_TARGET_HZ = 0.75e6
LOAD_WORST = 10e-12
FEEDBACK_WORST = 0.9
WIDTH_GRID = 0.5

# Miller capacitor and nulling resistor
MIM_DENSITY = 2e-15
MIM_EDGE = 0.15
MIM_GRID = 0.1
NULLING_GAIN = 0.6
# res_high_po rather than res_xhigh_po, whose ngspice model loses its temperature
# coefficient and can find a false operating point
POLY_SHEET = 325.0
POLY_WIDTH = 0.69
POLY_HEAD = 345.83
POLY_LENGTH_GROWTH = 0.247
POLY_WIDTH_LOSS = 0.001
POLY_HEAD_WIDTH = 0.1558


def load_table(kind, width, length):
    path = TABLES / f"{kind}_w{width:g}_l{length:g}.csv"
    if not path.exists():
        sys.exit(f"missing table {path}; run scripts/gmid_tables.py first")
    with path.open() as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def at_gmid(table, gmid):
    """Interpolate a row at the given gm/ID on the falling side of the curve"""
    rows = [row for row in table if row["idw"] > 1e-9]
    rows.sort(key=lambda row: row["gmid"])
    keys = [row["gmid"] for row in rows]
    index = bisect.bisect_left(keys, gmid)
    if index <= 0 or index >= len(rows):
        sys.exit(f"gm/ID {gmid} outside the table")
    low, high = rows[index - 1], rows[index]
    fraction = (gmid - low["gmid"]) / (high["gmid"] - low["gmid"])
    return {key: low[key] + fraction * (high[key] - low[key]) for key in low}


def at_vgs(table, vgs):
    for low, high in zip(table, table[1:]):
        if low["vgs"] <= vgs <= high["vgs"]:
            fraction = (vgs - low["vgs"]) / (high["vgs"] - low["vgs"])
            return {key: low[key] + fraction * (high[key] - low[key]) for key in low}
    sys.exit(f"vgs {vgs} outside the table")


def snap(value, grid):
    return max(grid, round(value / grid) * grid)


def diffusion(width, fingers=1):
    """Drain and source strips of 0.29 um, shared between fingers, as ad as pd ps"""
    finger = width / fingers
    drains = fingers // 2 if fingers % 2 == 0 else (fingers + 1) // 2
    sources = fingers + 1 - drains
    return [strips * 0.29 * finger for strips in (drains, sources)] + \
        [strips * 2 * (finger + 0.29) for strips in (drains, sources)]


def device_line(name, kind, width, length, gmid, fingers=1):
    drain_area, source_area, drain_perimeter, source_perimeter = diffusion(width, fingers)
    finger_field = f" nf={fingers}" if fingers > 1 else ""
    return (f"{name} kind={kind} w={width:g} l={length:g}{finger_field} ad={drain_area:.4g} "
            f"as={source_area:.4g} pd={drain_perimeter:.4g} ps={source_perimeter:.4g} gmid={gmid:.1f}")


def main():
    # Check the current budget
    tail_current = TAIL_UNITS * UNIT_CURRENT
    sink_current = SINK_UNITS * UNIT_CURRENT
    pair_current = tail_current / 2
    supply = tail_current + sink_current
    if supply > SUPPLY_MAX_A:
        sys.exit(f"supply {supply * 1e6:.1f} uA over budget")

    # Size the input pair
    pair = at_gmid(load_table("nfet_01v8", TABLE_WIDTH, PAIR_LENGTH), PAIR_GMID)
    pair_width = snap(pair_current / pair["idw"], WIDTH_GRID)
    gm1 = pair["gmid"] * pair_current
    gds1 = gm1 / pair["gmgds"]

    # Size the mirror and the second stage at one current density
    mirror = at_gmid(load_table("pfet_01v8", TABLE_WIDTH, MIRROR_LENGTH), MIRROR_GMID)
    mirror_width = snap(pair_current / mirror["idw"], WIDTH_GRID)
    driver_width = snap(mirror_width * SINK_UNITS / (TAIL_UNITS / 2), WIDTH_GRID)
    gm6 = mirror["gmid"] * sink_current
    gds4 = mirror["gmid"] * pair_current / mirror["gmgds"]
    gds6 = gm6 / mirror["gmgds"]
    driver_gate = mirror["cgg"] / TABLE_WIDTH * driver_width

    # Read the unit sink at its 1 uA point
    unit = load_table("nfet_01v8", 1, UNIT_LENGTH)
    unit_row = min(unit, key=lambda row: abs(row["id"] - UNIT_CURRENT))
    # Cascode the sink, which divides its output conductance by the cascode's own gain
    gds7 = sink_current * unit_row["gmid"] / unit_row["gmgds"] ** 2

    # Place the Miller capacitor for the unity-gain target
    miller = gm1 / (2 * math.pi * UGF_TARGET_HZ)
    side = snap(math.sqrt(miller / MIM_DENSITY) - MIM_EDGE, MIM_GRID)
    miller = MIM_DENSITY * (side + MIM_EDGE) ** 2

    # Put the nulling zero on the load pole, scaled down to stay clear of p3
    nulling = NULLING_GAIN * (1 + LOAD_WORST / miller) / gm6
    body_width = POLY_WIDTH - POLY_WIDTH_LOSS
    body = nulling - POLY_HEAD / (body_width + POLY_HEAD_WIDTH)
    resistor_length = snap(body / POLY_SHEET * body_width - POLY_LENGTH_GROWTH, MIM_GRID)

    # Estimate the loop figures
    gain = gm1 / (gds1 + gds4) * gm6 / (gds6 + gds7)
    gain_db = 20 * math.log10(gain)
    ugf = gm1 / (2 * math.pi * miller)
    load_pole = gm6 / (2 * math.pi * (LOAD_WORST + driver_gate * (1 + LOAD_WORST / miller)))
    crossover = FEEDBACK_WORST * ugf
    margin = 90 - math.degrees(math.atan(crossover / load_pole * (1 - NULLING_GAIN)))

    # Print one line per device
    print(device_line("M1", "nfet_01v8", pair_width, PAIR_LENGTH, pair["gmid"]))
    print(device_line("M2", "nfet_01v8", pair_width, PAIR_LENGTH, pair["gmid"]))
    print(device_line("M3", "pfet_01v8", mirror_width, MIRROR_LENGTH, mirror["gmid"]))
    print(device_line("M4", "pfet_01v8", mirror_width, MIRROR_LENGTH, mirror["gmid"]))
    print(device_line("M5", "nfet_01v8", TAIL_UNITS, UNIT_LENGTH, unit_row["gmid"], TAIL_UNITS))
    print(device_line("M6", "pfet_01v8", driver_width, MIRROR_LENGTH, mirror["gmid"]))
    print(device_line("M7", "nfet_01v8", SINK_UNITS, UNIT_LENGTH, unit_row["gmid"], SINK_UNITS))
    print(device_line("M8", "nfet_01v8", SINK_UNITS, UNIT_LENGTH, unit_row["gmid"], SINK_UNITS))
    print(f"CC kind=cap_mim_m3_1 w={side:g} l={side:g} c={miller * 1e12:.2f}p")
    print(f"RZ kind=res_high_po w={POLY_WIDTH:g} l={resistor_length:g} r={nulling / 1e3:.1f}k")

    # Print the estimates
    print(f"estimate supply_ua={supply * 1e6:.1f} gain_db={gain_db:.1f} ugf_hz={ugf:.3g} "
          f"p2_hz={load_pole:.3g} pm_deg={margin:.1f}")
    if gain_db < GAIN_MIN_DB or ugf < UGF_MIN_HZ or margin < PHASE_MARGIN_TARGET_DEG:
        print("estimate misses a budget", file=sys.stderr)


if __name__ == "__main__":
    main()
