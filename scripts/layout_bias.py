# sbq_bias layout

import math
import os
import sys

import gdstk

from layout_ota import mim_unit
from layout_tiles import (LAYER, drop, finish, label, make_devices, port, rect, row, strip_labels,
                          via1, via2, via3)

FOLDER = os.path.join("build", "magic", "sbq_bias")

# Twenty straight segments make the 1970 um of XR1, joined end to end on met1. An even count
# brings both ends of the chain out at the same end of the block.
FILTER_LENGTH = 1970
SEGMENTS = 20

# Prefix every device name, because Magic loads an existing cell of the same name from its search
# path instead (a device named pinv came out as a whole inverter).
DEVICES = {
    "bias_unit": ("nfet_01v8", "w 1 l 2 nf 1 guard 0 botc 0"),
    "bias_weak": ("nfet_01v8", "w 1 l 13 nf 1 guard 0 botc 0"),
    "bias_switch": ("nfet_01v8", "w 1 l 0.15 nf 1 guard 0 botc 0"),
    "bias_small": ("nfet_01v8", "w 0.42 l 0.15 nf 1 guard 0 botc 0"),
    "bias_inverter_p": ("pfet_01v8", "w 0.84 l 0.15 nf 1 guard 0 topc 0"),
    "bias_mirror": ("pfet_01v8_lvt", "w 1 l 2 nf 1 guard 0 topc 0"),
    "bias_filter": ("res_high_po_0p35", f"l {FILTER_LENGTH / SEGMENTS:g} nx {SEGMENTS} guard 1"),
    "bias_filter_cap": ("cap_mim_m3_1", "w 22.3 l 22.3"),
}

# Each row is west to east: name, device, then the nets of its west strip, east strip and gate.
# XM1 and XM3 are single fingers, so they cannot interleave. They sit side by side, drawn the
# same way round, between two dummies at the row's pitch, and the PMOS pair XM4 and XM5 likewise.
NMOS_ROW = [
    ("XMPDN", "bias_small", "vss", "pdn", "pd"),
    ("XMSW", "bias_switch", "ibias", "reference", "pdn"),
    ("XMPD1", "bias_small", "vss", "vbn", "pd"),
    ("XMPD2", "bias_small", "vss", "vbnc", "pd"),
    ("dummy", "bias_unit", "vss", "vss", "vss"),
    ("XM1", "bias_unit", "vss", "reference_source", "reference"),
    ("XM3", "bias_unit", "vss", "mirror_gate", "reference"),
    ("dummy", "bias_unit", "vss", "vss", "vss"),
    ("XM2", "bias_unit", "reference_source", "reference", "vbnc"),
    ("XM6", "bias_weak", "vbnc", "vss", "vbnc"),
]
PMOS_ROW = [
    ("XMPDP", "bias_inverter_p", "vdd", "pdn", "pd"),
    ("dummy", "bias_mirror", "vdd", "vdd", "vdd"),
    ("XM4", "bias_mirror", "vdd", "mirror_gate", "mirror_gate"),
    ("XM5", "bias_mirror", "vdd", "vbnc", "mirror_gate"),
    ("dummy", "bias_mirror", "vdd", "vdd", "vdd"),
]

# Channel tracks on met3 between the rows, south first
TRACKS = ["reference_source", "ibias", "reference", "vbn", "pd", "pdn", "vbnc", "mirror_gate"]
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4

# Space the devices in a row, and move the strip contacts of short devices out
DEVICE_GAP = 0.5
JOG = 0.6
NMOS_WEST = 6.0
PMOS_GAP = 3.0
LVT_GAP = 1.5

# Place the blocks above the rows
RESISTOR_GAP = 1.0
ARRAY_GAP = 2.5
COLUMNS, ROWS = 4, 2
CAP_SIDE = 22.3
CAP_GAP = 1.5
SHEET_MARGIN = 1.0
STRAP = 4.0
EAST_GAP = 1.0


def load_flat(lib, name):
    """Read a generator cell, flatten it and add it to the library under a name of the block."""
    source = gdstk.read_gds(os.path.join(FOLDER, f"{name}.gds")).top_level()[0]
    source.flatten()
    cell = gdstk.Cell(f"sbq_{name}")
    cell.add(*source.polygons)
    lib.add(cell)
    return cell


def extent_x(master):
    shapes = [p.bounding_box() for p in master.polygons
              if (p.layer, p.datatype) in (LAYER["diff"], LAYER["poly"], LAYER["met1"])]
    return min(b[0][0] for b in shapes), max(b[1][0] for b in shapes)


def short(master):
    """Return whether the strips sit too close to the gate contact for three risers."""
    low, high = extent_x(master)
    return high - low < 1.5


def place(masters, spec, west):
    """Return the x of every device in a row, west to east, gaps left for the jogged contacts."""
    positions, edge = [], west
    for _, kind, *_ in spec:
        low, high = extent_x(masters[kind])
        reach = JOG + 0.35 if short(masters[kind]) else 0.0
        left, right = min(low, -reach), max(high, reach)
        x = edge - left
        positions.append(x)
        edge = x + right + DEVICE_GAP
    return positions


def tie_gate(cell, device, strip, north):
    """Join a gate contact to a strip on met1."""
    pad = device.pads[0]
    east = strip[0] > pad[0]
    x0, x1 = (pad[2] - 0.3, strip[2]) if east else (strip[0], pad[0] + 0.3)
    if north:
        rect(cell, "met1", x0, strip[3] - 0.3, x1, pad[3])
    else:
        rect(cell, "met1", x0, pad[1], x1, strip[1] + 0.3)


def wire_row(cell, devices, spec, masters, rail, rail_y, north):
    """Tie rail terminals to the ring and return the risers (net, x, y) of the others.

    With north set the gates face north and the risers leave northwards, otherwise south.
    """
    risers = []
    for device, (_, kind, west, east, gate) in zip(devices, spec):
        strips = {"west": device.strips[0], "east": device.strips[1]}
        nets = {"west": west, "east": east}
        jog = JOG if short(masters[kind]) else 0.0
        for side, strip in strips.items():
            net = nets[side]
            if net == rail:
                low, high = (rail_y, strip[3]) if north else (strip[1], rail_y)
                rect(cell, "met1", strip[0], low, strip[2], high)
                continue
            x = (strip[0] + strip[2]) / 2
            y = strip[3] - 0.16 if north else strip[1] + 0.16
            if jog:
                x += -jog if side == "west" else jog
                rect(cell, "met1", min(x, strip[0]), y - 0.16, max(x, strip[2]), y + 0.16)
            via1(cell, x, y)
            risers.append((net, x, y))

        # join a gate to a strip of its own net, else give it a riser
        tied = [side for side in ("west", "east") if nets[side] == gate]
        if tied:
            tie_gate(cell, device, strips[tied[0]], north)
            continue
        pad = device.pads[0]
        x, y = (pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2
        via1(cell, x, y, horizontal=True)
        risers.append((gate, x, y))
    return risers


def build(lib):
    masters = {name: load_flat(lib, name) for name in DEVICES if name != "bias_filter_cap"}
    cell = gdstk.Cell("sbq_bias")
    pins = {}

    # place the NMOS row above the vss rail
    print(f"placing {len(NMOS_ROW)} NMOS and {len(PMOS_ROW)} PMOS devices")
    xs = place(masters, NMOS_ROW, NMOS_WEST)
    n_devices, n_box = row(cell, [(masters[spec[1]], x) for spec, x in zip(NMOS_ROW, xs)], 0.0, "p")
    n_risers = wire_row(cell, n_devices, NMOS_ROW, masters, "vss", n_box[1], north=True)

    # lay out the channel tracks
    track_y = {net: n_box[3] + 0.8 + TRACK_PITCH * k for k, net in enumerate(TRACKS)}

    # place the PMOS row east of the NMOS row, above the channel
    pmos_west = n_box[2] + PMOS_GAP
    xs = place(masters, PMOS_ROW, pmos_west)
    mirror = [k for k, spec in enumerate(PMOS_ROW) if spec[1] == "bias_mirror"]
    xs = [x + (LVT_GAP if k >= mirror[0] else 0.0) for k, x in enumerate(xs)]
    p_bottom = track_y[TRACKS[-1]] + 0.8
    p_devices, p_box = row(cell, [(masters[spec[1]], x) for spec, x in zip(PMOS_ROW, xs)], p_bottom, "n")
    p_risers = wire_row(cell, p_devices, PMOS_ROW, masters, "vdd", p_box[3], north=False)

    # cover the low-threshold pair and its dummies with lvtn
    lvt = [p_devices[k] for k in mirror]
    lvtn = [p.bounding_box() for p in masters["bias_mirror"].polygons
            if (p.layer, p.datatype) == LAYER["lvtn"]][0]
    rect(cell, "lvtn", lvt[0].x + lvtn[0][0], lvt[0].y + lvtn[0][1], lvt[-1].x + lvtn[1][0],
         lvt[-1].y + lvtn[1][1])

    # place the filter resistor above the vdd rail, its chain ends at the west
    print(f"drawing the filter: {SEGMENTS} segments of {FILTER_LENGTH / SEGMENTS:g} um, "
          f"{COLUMNS * ROWS} MIM units")
    resistor = masters["bias_filter"]
    (r_x0, r_y0), (r_x1, r_y1) = resistor.bounding_box()
    vdd_y = p_box[3]
    origin = (-r_y0, vdd_y + 0.19 + RESISTOR_GAP + r_x1)
    cell.add(gdstk.Reference(resistor, origin, rotation=-math.pi / 2))
    pads = [p.bounding_box() for p in resistor.polygons if (p.layer, p.datatype) == LAYER["met1"]]
    columns = sorted({round((a[0] + b[0]) / 2, 3) for a, b in pads})
    assert len(columns) == SEGMENTS

    def end_pad(column, east):
        (a, b), (c, d) = next(p for p in pads if abs((p[0][0] + p[1][0]) / 2 - column) < 1e-3
                              and (p[0][1] > 0) == east)
        return (origin[0] + b, origin[1] - c, origin[0] + d, origin[1] - a)

    # join the segments end to end, east ends in pairs from the north, west ends between them
    for k in range(SEGMENTS - 1):
        east = k % 2 == 0
        one, other = end_pad(columns[k], east), end_pad(columns[k + 1], east)
        rect(cell, "met1", one[0], min(one[1], other[1]), one[2], max(one[3], other[3]))
    vbn_pad = end_pad(columns[0], False)
    reference_pad = end_pad(columns[-1], False)
    resistor_top = origin[1] - r_x0
    resistor_east = origin[0] + r_y1

    # take reference and vbn from the chain ends down to their tracks
    reference_x = reference_pad[0] + 0.35
    vbn_x = vbn_pad[2] - 0.35
    for x, pad in ((reference_x, reference_pad), (vbn_x, vbn_pad)):
        via1(cell, x, (pad[1] + pad[3]) / 2, horizontal=True)
    drop(cell, reference_x, (reference_pad[1] + reference_pad[3]) / 2, track_y["reference"])
    drop(cell, vbn_x, (vbn_pad[1] + vbn_pad[3]) / 2, track_y["vbn"])

    # place the capacitor units on one vss sheet, joined top plates on met4
    unit = mim_unit(FOLDER, "bias_filter_cap", "sbq_bias_filter_cap", "capm", "via3", "met4")
    lib.add(unit)
    sheet_bottom = resistor_top + ARRAY_GAP
    pitch = CAP_SIDE + CAP_GAP
    west = 0.5
    centres = [[(west + SHEET_MARGIN + CAP_SIDE / 2 + i * pitch,
                 sheet_bottom + SHEET_MARGIN + CAP_SIDE / 2 + j * pitch) for j in range(ROWS)]
               for i in range(COLUMNS)]
    for column in centres:
        for x, y in column:
            cell.add(gdstk.Reference(unit, (x, y)))
    sheet_east = centres[-1][0][0] + CAP_SIDE / 2 + SHEET_MARGIN
    sheet_top = centres[0][-1][1] + CAP_SIDE / 2 + SHEET_MARGIN
    rect(cell, "met3", west, sheet_bottom, sheet_east, sheet_top)
    for i in range(COLUMNS):
        x, y = centres[i][0]
        rect(cell, "met4", x - STRAP / 2, y, x + STRAP / 2, centres[i][-1][1])
        if i + 1 < COLUMNS:
            for j in range(ROWS):
                x, y = centres[i][j]
                rect(cell, "met4", x, y - STRAP / 2, centres[i + 1][j][0], y + STRAP / 2)

    # Bring vbn up to the south-west top plate beside the sheet, because a met3 island must keep
    # 1.2 um from a bottom plate.
    lift_y = sheet_bottom - 1.0
    rect(cell, "met2", vbn_x - 0.15, (vbn_pad[1] + vbn_pad[3]) / 2, vbn_x + 0.15, lift_y)
    via2(cell, vbn_x, lift_y)
    via3(cell, vbn_x, lift_y)
    rect(cell, "met4", vbn_x - 0.6, lift_y - 0.19, vbn_x + 0.6, centres[0][0][1])

    # draw the rails, with a vss riser east of the resistor to the sheet
    east_edge = resistor_east + EAST_GAP + 0.8
    riser_x = resistor_east + EAST_GAP + 0.3
    vss_y = n_box[1] + 0.145
    rect(cell, "met1", 0.0, n_box[1] - 0.19, east_edge, n_box[1] + 0.29)
    rect(cell, "met1", 0.0, vdd_y - 0.29, east_edge, vdd_y + 0.19)
    label(cell, pins, "vss", "met1", 0.5, vss_y)
    label(cell, pins, "vdd", "met1", 0.5, vdd_y - 0.05)
    via1(cell, riser_x, vss_y, horizontal=True)
    rect(cell, "met3", sheet_east - 0.5, sheet_bottom, riser_x + 0.25, sheet_bottom + 0.8)
    drop(cell, riser_x, vss_y, sheet_bottom + 0.4)

    # take vbn out east on met4 from the north-east top plate
    x, y = centres[-1][-1]
    rect(cell, "met4", x, y - 0.6, east_edge, y + 0.6)
    via3(cell, east_edge - 0.3, y)
    port(cell, "vbn", "met3", east_edge - 0.3, y)

    # run the risers to the tracks
    print(f"wiring {len(TRACKS)} channel tracks")
    reach = {net: [] for net in TRACKS}
    for net, x, y in n_risers + p_risers:
        drop(cell, x, y, track_y[net])
        reach[net].append(x)
    reach["reference"].append(reference_x)
    reach["vbn"].append(vbn_x)
    for net in ("ibias", "pd"):
        reach[net].append(0.3)
    reach["vbnc"].append(east_edge - 0.3)

    # draw the tracks, ports at their ends
    for net, y in track_y.items():
        low, high = min(reach[net]) - 0.25, max(reach[net]) + 0.25
        rect(cell, "met3", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
    for net in ("ibias", "pd"):
        port(cell, net, "met3", 0.3, track_y[net])
    port(cell, "vbnc", "met3", east_edge - 0.3, track_y["vbnc"])

    strip_labels(lib, "sbq_bias")
    return finish(lib, cell, pins)


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "sbq_bias.gds")
    make_devices(FOLDER, DEVICES)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = build(lib)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    lib.write_gds(target)
    (x0, y0), (x1, y1) = cell.bounding_box()
    width, height = x1 - x0, y1 - y0
    print(f"wrote {target}: sbq_bias {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
