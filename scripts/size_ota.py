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
SUPPLY_MAX_A = 10e-6
BETA_GBW_MIN_HZ = 80e3
PHASE_MARGIN_TARGET_DEG = 65.0
MILLER_MIN_F = 51e-12

# Bias interface: vbn gives 1 uA in a W = 1 um, L = 2 um nfet_01v8
UNIT_CURRENT = 1e-6
UNIT_LENGTH = 2.0

# Loop of the integrators in p1
FEEDBACK_P1 = 0.416
LOAD_WORST = 10e-12
FEEDBACK_WORST = 0.9

# Choices
TABLE_WIDTH = 4
FINGER_WIDTH = 8.0
# The pair's gm must hold 2 pi 210 kHz CC at ff_hot, where gm/ID falls with the thermal voltage
# and the MIM corner lowers CC; the tail's copies carry about 5 % over their units, which this
# margin leaves out.
PAIR_GBW_HZ = 210e3
PAIR_MARGIN = 1.04
PAIR_LENGTH = 4.0
PAIR_GMID = 24.0
PAIR_GROUP = 4
MIRROR_LENGTH = 4.0
MIRROR_GMID = 13.0
# Sinks are drawn as 1 um fingers, because a single wide device falls into another model bin
# and carries about 30 % more current than its multiple of the unit.
SINK_FINGERS = 6
SINK_LENGTH = 4.0
CASCODE_UNITS = 4
# gm6 well above gm7 keeps the sink's noise current small at the OTA's input. The driver sits
# near weak inversion, where gm/ID hardly moves with width, so its fingers are the noise trials'
# choice and the script only checks the ratio.
DRIVER_LENGTH = 1.0
DRIVER_FINGERS = 32
DRIVER_OVER_SINK = 1.3

# Stacked Miller capacitor, cap_mim_m3_1 and cap_mim_m3_2 over one area, each drawn as 4 x 4 units
# because Magic's generator stops at 30 um a side
MIM_DENSITY = 2e-15
MIM_EDGE = 0.15
MILLER_UNITS_A_SIDE = 4
MILLER_UNIT_GRID = 0.5

# Nulling resistor above 1/gm6, so that its zero stays in the left half-plane at every corner
NULLING_RATIO = 1.12
# res_high_po rather than res_xhigh_po, whose ngspice model loses its temperature
# coefficient and can find a false operating point
POLY_SHEET = 325.0
POLY_WIDTH = 0.69
POLY_HEAD = 345.83
POLY_LENGTH_GROWTH = 0.247
POLY_WIDTH_LOSS = 0.001
POLY_HEAD_WIDTH = 0.1558
LENGTH_GRID = 0.5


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


def snap_up(value, grid):
    return math.ceil(value / grid - 1e-9) * grid


def fingers_for(width, group):
    """Whole groups of 8 um fingers nearest to width"""
    return max(group, round(width / FINGER_WIDTH / group) * group)


def density_gmid(table, current, width):
    """gm/ID of a device of this width at this current, from the table's current density"""
    rows = sorted((row for row in table if row["idw"] > 1e-12), key=lambda row: row["idw"])
    target = current / width
    for low, high in zip(rows, rows[1:]):
        if low["idw"] <= target <= high["idw"]:
            fraction = (target - low["idw"]) / (high["idw"] - low["idw"])
            return low["gmid"] + fraction * (high["gmid"] - low["gmid"])
    sys.exit(f"current density {target:g} A/um outside the table")


def main():
    # Size the Miller capacitor
    plate = math.sqrt(MILLER_MIN_F / (2 * MIM_DENSITY)) - MIM_EDGE
    unit_side = snap_up(plate / MILLER_UNITS_A_SIDE, MILLER_UNIT_GRID)
    side = unit_side * MILLER_UNITS_A_SIDE
    miller = 2 * MIM_DENSITY * (side + MIM_EDGE) ** 2

    # Size the tail for the pair's gm
    gm1_target = 2 * math.pi * PAIR_GBW_HZ * miller * PAIR_MARGIN
    tail_units = math.ceil(2 * gm1_target / (PAIR_GMID * UNIT_CURRENT))
    pair_current = tail_units * UNIT_CURRENT / 2

    # Size the input pair in weak inversion
    pair_table = load_table("nfet_01v8_lvt", TABLE_WIDTH, PAIR_LENGTH)
    pair = at_gmid(pair_table, PAIR_GMID)
    pair_fingers = fingers_for(pair_current / pair["idw"], PAIR_GROUP)
    pair_width = pair_fingers * FINGER_WIDTH
    pair_gmid = density_gmid(pair_table, pair_current, pair_width)
    gm1 = pair_gmid * pair_current
    gds1 = gm1 / pair["gmgds"]

    # Size the mirror load
    mirror_table = load_table("pfet_01v8", TABLE_WIDTH, MIRROR_LENGTH)
    mirror = at_gmid(mirror_table, MIRROR_GMID)
    mirror_fingers = max(1, round(pair_current / mirror["idw"] / FINGER_WIDTH))
    mirror_width = mirror_fingers * FINGER_WIDTH
    mirror_gmid = density_gmid(mirror_table, pair_current, mirror_width)
    gds4 = mirror_gmid * pair_current / mirror["gmgds"]

    # Read the unit's gate voltage and the long sink fingers at that voltage
    unit_table = load_table("nfet_01v8", 1, UNIT_LENGTH)
    unit_row = min(unit_table, key=lambda row: abs(row["id"] - UNIT_CURRENT))
    sink_row = at_vgs(load_table("nfet_01v8", 1, SINK_LENGTH), unit_row["vgs"])
    sink_current = SINK_FINGERS * sink_row["id"]
    gm7 = sink_row["gmid"] * sink_current
    gds7 = sink_current * unit_row["gmid"] / unit_row["gmgds"] / sink_row["gmgds"]

    # Size the driver for gm6 above gm7
    driver_table = load_table("pfet_01v8", TABLE_WIDTH, DRIVER_LENGTH)
    driver_fingers = DRIVER_FINGERS
    driver_width = driver_fingers * FINGER_WIDTH
    driver_gmid = density_gmid(driver_table, sink_current, driver_width)
    driver = at_gmid(driver_table, driver_gmid)
    gm6 = driver_gmid * sink_current
    if gm6 < DRIVER_OVER_SINK * gm7:
        sys.exit(f"gm6 {gm6 * 1e6:.1f} uS under {DRIVER_OVER_SINK} gm7")
    gds6 = gm6 / driver["gmgds"]
    driver_gate = driver["cgg"] / TABLE_WIDTH * driver_width

    # Check the current budget
    supply = tail_units * UNIT_CURRENT + sink_current
    if supply > SUPPLY_MAX_A:
        sys.exit(f"supply {supply * 1e6:.1f} uA over budget")

    # Put the nulling resistor above 1/gm6
    nulling = NULLING_RATIO / gm6
    body_width = POLY_WIDTH - POLY_WIDTH_LOSS
    body = nulling - POLY_HEAD / (body_width + POLY_HEAD_WIDTH)
    resistor_length = snap(body / POLY_SHEET * body_width - POLY_LENGTH_GROWTH, LENGTH_GRID)

    # Estimate the loop figures
    gain = gm1 / (gds1 + gds4) * gm6 / (gds6 + gds7)
    gain_db = 20 * math.log10(gain)
    gbw = gm1 / (2 * math.pi * miller)
    load_pole = gm6 / (2 * math.pi * (LOAD_WORST + driver_gate * (1 + LOAD_WORST / miller)))
    crossover = FEEDBACK_WORST * gbw
    margin = 90 - math.degrees(math.atan(crossover / load_pole))

    # Print one line per device
    print(device_line("M1", "nfet_01v8_lvt", pair_width, PAIR_LENGTH, pair_gmid, pair_fingers))
    print(device_line("M2", "nfet_01v8_lvt", pair_width, PAIR_LENGTH, pair_gmid, pair_fingers))
    print(device_line("M3", "pfet_01v8", mirror_width, MIRROR_LENGTH, mirror_gmid, mirror_fingers))
    print(device_line("M4", "pfet_01v8", mirror_width, MIRROR_LENGTH, mirror_gmid, mirror_fingers))
    print(device_line("M5", "nfet_01v8", tail_units, UNIT_LENGTH, unit_row["gmid"], tail_units))
    print(device_line("M6", "pfet_01v8", driver_width, DRIVER_LENGTH, driver_gmid, driver_fingers))
    print(device_line("M7", "nfet_01v8", SINK_FINGERS, SINK_LENGTH, sink_row["gmid"], SINK_FINGERS))
    print(device_line("M8", "nfet_01v8", CASCODE_UNITS, UNIT_LENGTH, unit_row["gmid"], CASCODE_UNITS))
    print(f"CC1 kind=cap_mim_m3_1 w={side:g} l={side:g} c={miller / 2 * 1e12:.2f}p")
    print(f"CC2 kind=cap_mim_m3_2 w={side:g} l={side:g} c={miller / 2 * 1e12:.2f}p")
    print(f"RZ kind=res_high_po w={POLY_WIDTH:g} l={resistor_length:g} r={nulling / 1e3:.1f}k")

    # Print the estimates
    print(f"estimate supply_ua={supply * 1e6:.2f} gm1_us={gm1 * 1e6:.1f} gm6_us={gm6 * 1e6:.1f} "
          f"gm7_us={gm7 * 1e6:.1f} gain_db={gain_db:.1f} beta_gbw_hz={FEEDBACK_P1 * gbw:.3g} "
          f"p2_hz={load_pole:.3g} pm_deg={margin:.1f}")
    if (gain_db < GAIN_MIN_DB or FEEDBACK_P1 * gbw < BETA_GBW_MIN_HZ
            or margin < PHASE_MARGIN_TARGET_DEG or miller < MILLER_MIN_F):
        print("estimate misses a budget", file=sys.stderr)


if __name__ == "__main__":
    main()
