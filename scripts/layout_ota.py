# sbq_ota layout

import os
import sys

import gdstk

from layout_tiles import (BBOX, PINS as TILE_PINS, finish, gate_line, label, load,
                          make_devices, rect, row, stack, to_rail, trunk, via1, via2,
                          via_array)

DEVICE_FOLDER = os.path.join("build", "magic", "sbq_ota")

# Magic takes w per finger, so the schematic's w is w times nf here.
DEVICES = {
    "ota_pair": ("nfet_01v8_lvt", "w 8 l 4 nf 6 guard 0 botc 0"),
    "ota_mirror": ("pfet_01v8", "w 8 l 4 nf 1 guard 0 botc 0"),
    "ota_tail_units": ("nfet_01v8", "w 1 l 2 nf 6 guard 0 botc 0"),
    "ota_driver_half": ("pfet_01v8", "w 8 l 1 nf 16 guard 0 botc 0"),
    "ota_sink_units": ("nfet_01v8", "w 1 l 4 nf 6 guard 0 botc 0"),
    "ota_cascode_units": ("nfet_01v8", "w 1 l 2 nf 4 guard 0 botc 0"),
    "ota_nulling": ("res_high_po_0p69", "l 39 guard 1"),
    "ota_miller_lower": ("cap_mim_m3_1", "w 28.5 l 28.5"),
    "ota_miller_upper": ("cap_mim_m3_2", "w 28.5 l 28.5"),
}
TRANSISTORS = ("ota_pair", "ota_mirror", "ota_tail_units", "ota_driver_half", "ota_sink_units",
               "ota_cascode_units")

# Pins on the north edge of the tile, rails along its north (vss) and south (vdd) edges,
# in the tile's own um with its lower left corner at the origin
EDGE = "north"
SIZE = (151.59, 126.6)
PINS = {
    "out": ("met3", 105.25, 126.1),
    "vbnc": ("met3", 126.205, 126.4),
    "vbn": ("met3", 135.405, 126.4),
    "inn": ("met3", 147.705, 126.4),
    "inp": ("met3", 149.705, 126.4),
    "vss": ("met1", 75.705, 126.2),
    "vdd": ("met1", 75.705, 0.4),
}

# Both rails run on met1 across the whole tile, given here as their bottom and top
RAILS = {"vss": (125.8, 126.6), "vdd": (0.0, 0.8)}


# draw the stacked Miller capacitor

# Sixteen units a layer at 28.5 um make exactly the schematic's 114 um square, because LVS
# compares the summed area of parallel capacitors. The simulated value is 0.8 % higher, since
# every unit gets its own edge growth.
MILLER_SIDE = 28.5
MILLER_COLUMNS = 4
MILLER_ROWS = 4

# Keep the plates 1.5 um apart, because the KLayout deck's capm.2b grows every bottom plate
# by 0.14 um and wants 1.2 um between them.
MILLER_GAP = 1.5

# Set the sheet margins around the capacitor edges
MET4_MARGIN = 0.4
MET3_MARGIN = 1.0
MET5_MARGIN = -0.08

# Size the out via field south of the array and the out tab on the north edge
ISLAND_GAP = 1.2
ISLAND_HEIGHT = 3.0
TAB_REACH = 2.0
TAB_WIDTH = 2.0

MIM_LAYERS = {"capm": (89, 44), "capm2": (97, 44), "via3": (70, 44), "via4": (71, 44),
              "met4": (71, 20), "met5": (72, 20)}


def inside(box, outer):
    return (box[0][0] >= outer[0][0] - 1e-6 and box[0][1] >= outer[0][1] - 1e-6
            and box[1][0] <= outer[1][0] + 1e-6 and box[1][1] <= outer[1][1] + 1e-6)


def mim_unit(folder, master, name, cap, via, top):
    """Copy a generator cell's capacitor, its contacts and its top plate, centred on the capacitor.

    The generator's bottom-plate contact on the east side is left out, because the stack
    joins its bottom plates with sheets and the contact would short the middle plate.
    """
    source = gdstk.read_gds(os.path.join(folder, f"{master}.gds")).cells[0]
    shapes = {key: [p for p in source.polygons if (p.layer, p.datatype) == MIM_LAYERS[key]]
              for key in (cap, via, top)}
    outline = shapes[cap][0].bounding_box()
    keep = [shapes[cap][0]]
    keep += [p for p in shapes[via] if inside(p.bounding_box(), outline)]
    keep += [p for p in shapes[top]
             if p.bounding_box()[0][0] < outline[1][0] and p.bounding_box()[1][0] > outline[0][0]]
    cx, cy = (outline[0][0] + outline[1][0]) / 2, (outline[0][1] + outline[1][1]) / 2
    cell = gdstk.Cell(name)
    for polygon in keep:
        copy = gdstk.Polygon(polygon.points, polygon.layer, polygon.datatype)
        copy.translate(-cx, -cy)
        cell.add(copy)
    return cell


def build_miller(lib, folder, name="sbq_miller"):
    """Stacked MIM block: zero on the middle met4 plate, out on the met3 and met5 plates around it."""
    lower = mim_unit(folder, "ota_miller_lower", f"{name}_m3_1", "capm", "via3", "met4")
    upper = mim_unit(folder, "ota_miller_upper", f"{name}_m3_2", "capm2", "via4", "met5")
    lib.add(lower, upper)
    cell = gdstk.Cell(name)
    pins = {}
    pitch = MILLER_SIDE + MILLER_GAP
    half = MILLER_SIDE / 2

    # place the units, both layers on one centre
    for i in range(MILLER_COLUMNS):
        for j in range(MILLER_ROWS):
            cell.add(gdstk.Reference(lower, (i * pitch, j * pitch)))
            cell.add(gdstk.Reference(upper, (i * pitch, j * pitch)))
    west, east = -half, (MILLER_COLUMNS - 1) * pitch + half
    south, north = -half, (MILLER_ROWS - 1) * pitch + half

    # join the middle plates in one met4 sheet
    rect(cell, "met4", west - MET4_MARGIN, south - MET4_MARGIN, east + MET4_MARGIN,
         north + MET4_MARGIN)

    # lay the out field south of the sheet, met3 below and met5 above it
    island_top = south - MET4_MARGIN - ISLAND_GAP
    island_bottom = island_top - ISLAND_HEIGHT
    rect(cell, "met4", west, island_bottom, east, island_top)
    via_array(cell, "via3", west + 0.2, island_bottom + 0.2, east - 0.2, island_bottom + 1.0,
              0.2, 0.4)
    via_array(cell, "via4", west + 0.4, island_top - 1.4, east - 0.4, island_top - 0.6, 0.8, 1.6)

    # join the bottom and top plates in met3 and met5 sheets over the field
    rect(cell, "met3", west - MET3_MARGIN, island_bottom - 0.5, east + MET3_MARGIN,
         north + MET3_MARGIN)
    rect(cell, "met5", west - MET5_MARGIN, island_bottom, east + MET5_MARGIN, north + MET5_MARGIN)

    # bring out to the north edge over the last column
    edge = north + MET3_MARGIN + TAB_REACH
    out_x = (MILLER_COLUMNS - 1) * pitch
    rect(cell, "met3", out_x - TAB_WIDTH / 2, north, out_x + TAB_WIDTH / 2, edge)
    label(cell, pins, "out", "met3", out_x, edge - TAB_WIDTH / 4)
    label(cell, pins, "zero", "met4", east + MET4_MARGIN - 0.2, (south + north) / 2)
    return finish(lib, cell, pins)


# draw the transistor column east of the capacitor

# Leave room west of the column for the nulling resistor and its guard ring
RESISTOR_GAP = 1.0
COLUMN_GAP = 3.5
RING = 0.29

# Vertical met3 lines over the column, as offsets from its centre
TRACK = {"vbnc": -11.5, "out": -9.5, "sink": -6.0, "vbn": -2.3, "first": 1.0, "mirror": 4.0,
         "tail": 7.0, "inn": 10.0, "inp": 12.0}
TRACK_WIDTH = 0.4

# Mirror rows west to east: A is M3 (first), B is M4 (mirror), D a dummy tied to vdd.
# Three fingers each allow no exact common centroid, so the rows leave A a third of a row
# pitch south of B.
MIRROR_ROWS = ["D B A B D", "D A B A D"]
MIRROR_PITCH = 5.0

# Pair rows south to north: A is M1 (inp), B is M2 (inn). Every half sits alone in its own
# ring, so both devices see the same edges and the rows need no dummies.
PAIR_ROWS = "ABBA"


def vertical(cell, x, y0, y1):
    rect(cell, "met3", x - TRACK_WIDTH / 2, min(y0, y1), x + TRACK_WIDTH / 2, max(y0, y1))


def stack_rows(cell, rows, y0, kind, left, right):
    """Stack rows of devices in one set of tap rings, sharing the strip between two rows."""
    placed, boxes = [], []
    for k, masters in enumerate(rows):
        devices, outline = row(cell, masters, y0, kind, left, right, bottom=(k == 0))
        placed.append(devices)
        boxes.append(outline)
        y0 = outline[3] - RING
    return placed, boxes


def height_of(rows, kind, left, right):
    _, boxes = stack_rows(gdstk.Cell("probe"), rows, 0.0, kind, left, right)
    return boxes[-1][3] - boxes[0][1]


def build_ota(lib, folder):
    """Draw sbq_ota: the Miller block at the west, the transistors in one column east of it."""
    miller = build_miller(lib, folder)
    master = {name: load(lib, folder, name) for name in TRANSISTORS + ("ota_nulling",)}
    cell = gdstk.Cell("sbq_ota")
    pins = {}
    cell.add(gdstk.Reference(miller, (0, 0)))
    miller_east, north = BBOX[miller.name][2], BBOX[miller.name][3]
    out_pin = TILE_PINS[miller.name]["out"]

    # size the column from its widest row
    pair_half = 13.015
    left = miller_east + COLUMN_GAP
    right = left + 2 * (pair_half + 0.4 + RING)
    centre = (left + right) / 2
    x = {name: centre + offset for name, offset in TRACK.items()}

    # place the pmos rows on the vdd rail: two driver halves, then the mirror
    driver = [[(master["ota_driver_half"], centre)]] * 2
    mirror = [[(master["ota_mirror"], centre + (k - 2) * MIRROR_PITCH) for k in range(5)]
              for _ in MIRROR_ROWS]
    (d1, d2, m_south, m_north), p_boxes = stack_rows(cell, driver + mirror, RAILS["vdd"][0] + 0.3, "n",
                                                     left, right)
    d1, d2 = d1[0], d2[0]
    rect(cell, "met1", 0.0, RAILS["vdd"][0], right, RAILS["vdd"][1])
    label(cell, pins, "vdd", "met1", right / 2, sum(RAILS["vdd"]) / 2)

    # place the nmos rows under the vss rail: cascode and tail, sink, then the pair
    bias = [[(master["ota_cascode_units"], centre - pair_half + 4.725),
             (master["ota_tail_units"], centre + pair_half - 7.015)],
            [(master["ota_sink_units"], centre)]]
    pair = [[(master["ota_pair"], centre)] for _ in PAIR_ROWS]
    n_top = RAILS["vss"][0] + RING + 0.2
    n_bottom = n_top - height_of(bias + pair, "p", left, right)
    n_rows, n_boxes = stack_rows(cell, bias + pair, n_bottom, "p", left, right)
    (m8, m5), (m7,) = n_rows[0], n_rows[1]
    pieces = [devices[0] for devices in n_rows[2:]]
    rect(cell, "met1", 0.0, RAILS["vss"][0], right, RAILS["vss"][1])
    label(cell, pins, "vss", "met1", right / 2, sum(RAILS["vss"]) / 2)

    # wire the pair: sources to tail, drains to first (A) and mirror (B)
    tops = {}
    for piece, kind in zip(pieces, PAIR_ROWS):
        y = piece.diff[0]
        trunk(cell, piece.source(), y + 1.2)
        via2(cell, x["tail"], y + 1.2)
        net = "first" if kind == "A" else "mirror"
        trunk(cell, piece.drain(), y + 6.8)
        via2(cell, x[net], y + 6.8)
        gate = gate_line(cell, piece.pads)
        signal = "inp" if kind == "A" else "inn"
        stack(cell, x[signal], gate)
        tops.setdefault(signal, []).append(gate)
        tops.setdefault(net, []).append(y + 6.8)
        tops.setdefault("tail", []).append(y + 1.2)

    # wire the tail and the sink with its cascode
    y5 = m5.diff[0]
    to_rail(cell, m5.source(), n_boxes[0][1])
    trunk(cell, m5.drain(), y5 + 0.5)
    via2(cell, x["tail"], y5 + 0.5)
    tops["tail"].append(y5 + 0.5)
    tail_gate = gate_line(cell, m5.pads, x_from=x["vbn"])
    stack(cell, x["vbn"], tail_gate)
    y7 = m7.diff[0]
    to_rail(cell, m7.source(), n_boxes[1][1])
    trunk(cell, m7.drain(), y7 + 0.5)
    via2(cell, x["sink"], y7 + 0.5)
    sink_gate = gate_line(cell, m7.pads)
    stack(cell, x["vbn"], sink_gate)
    y8 = m8.diff[0]
    trunk(cell, m8.source(), y8 + 0.22)
    via2(cell, x["sink"], y8 + 0.22)
    trunk(cell, m8.drain(), y8 + 0.78)
    via2(cell, x["out"], y8 + 0.78)
    cascode_gate = gate_line(cell, m8.pads)
    stack(cell, x["vbnc"], cascode_gate)
    vertical(cell, x["sink"], y8 + 0.22, y7 + 0.5)

    # wire the mirror rows, sources and dummies on vdd
    for devices, pattern, outline in zip((m_south, m_north), MIRROR_ROWS, p_boxes[2:]):
        kinds = pattern.split()
        y = devices[0].diff[0]
        rails = [devices[0].strips[1], devices[-1].strips[1]]
        to_rail(cell, [d.strips[0] for d in devices] + rails, outline[1])
        first = [d.strips[1] for d, k in zip(devices, kinds) if k == "A"]
        diode = [d.strips[1] for d, k in zip(devices, kinds) if k == "B"]
        trunk(cell, first, y + 2.0, x_from=x["first"], x_to=x["first"])
        via2(cell, x["first"], y + 2.0)
        trunk(cell, diode, y + 5.0, x_from=x["mirror"], x_to=x["mirror"])
        via2(cell, x["mirror"], y + 5.0)
        gate = gate_line(cell, [p for d, k in zip(devices, kinds) if k != "D" for p in d.pads])
        stack(cell, x["mirror"], gate)
        for dummy, edge in ((devices[0], outline[0] + RING / 2), (devices[-1], outline[2] - RING / 2)):
            pad = dummy.pads[0]
            rect(cell, "met1", min(pad[0], edge), pad[1], max(pad[2], edge), pad[3])
        tops.setdefault("first", []).append(y + 2.0)
        tops.setdefault("mirror", []).extend([y + 5.0, gate])

    # wire the driver halves: sources on vdd, drains to out, gates on first
    for half, outline in zip((d1, d2), p_boxes[:2]):
        y = half.diff[0]
        to_rail(cell, half.source(), outline[1])
        trunk(cell, half.drain(), y + 4.0, x_from=x["out"])
        via2(cell, x["out"], y + 4.0)
        gate = gate_line(cell, half.pads)
        stack(cell, x["first"], gate)
        tops.setdefault("first", []).append(gate)
        tops.setdefault("out", []).append(y + 4.0)
        rect(cell, "met3", miller_east - 1.0, y + 3.5, x["out"], y + 4.5)
    tops["out"].append(y8 + 0.78)

    # place the nulling resistor west of the column, first at its south end
    spare_bottom = p_boxes[-1][3] + 0.18
    rz_x = miller_east + RESISTOR_GAP
    rz_y = spare_bottom + 1.5 + 20.5
    cell.add(gdstk.Reference(master["ota_nulling"], (rz_x, rz_y)))
    first_y, zero_y = rz_y - 20.5, rz_y + 20.5
    via1(cell, rz_x, first_y, horizontal=True)
    rect(cell, "met2", rz_x - 0.16, first_y - 0.13, x["first"], first_y + 0.13)
    via2(cell, x["first"], first_y)
    tops["first"].append(first_y)

    # lift zero to the middle plate
    stack(cell, rz_x, zero_y, top="met4")
    rect(cell, "met4", miller_east - 1.5, zero_y - 0.5, rz_x + 0.19, zero_y + 0.5)

    # run the vertical lines
    for net in ("tail", "first", "mirror", "out"):
        vertical(cell, x[net], min(tops[net]), max(tops[net]))
    for net, low in (("inp", min(tops["inp"])), ("inn", min(tops["inn"])),
                     ("vbn", tail_gate), ("vbnc", cascode_gate)):
        vertical(cell, x[net], low, north)
        label(cell, pins, net, "met3", x[net], north - 0.2)
    label(cell, pins, "out", *out_pin)

    finish(lib, cell, pins)
    built = TILE_PINS[cell.name]
    for name, place in PINS.items():
        if built[name] != place:
            raise RuntimeError(f"pin {name} moved to {built[name]}, PINS says {place}")
    if tuple(BBOX[cell.name][2:]) != SIZE:
        raise RuntimeError(f"tile is {BBOX[cell.name][2:]}, SIZE says {SIZE}")
    return cell


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "sbq_ota.gds")
    make_devices(DEVICE_FOLDER, DEVICES)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    build_ota(lib, DEVICE_FOLDER)
    for cell in lib.cells:
        if cell.name != "sbq_ota":
            cell.remove(*cell.labels)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    lib.write_gds(target)
    width, height = BBOX["sbq_ota"][2], BBOX["sbq_ota"][3]
    print(f"wrote {target}: sbq_ota {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    for name, (layer, px, py) in TILE_PINS["sbq_ota"].items():
        print(f"  pin {name} on {layer} at ({px}, {py})")


if __name__ == "__main__":
    sys.exit(main())
