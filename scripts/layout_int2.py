# sbq_int2 layout

import os
import sys

import gdstk

from layout_tiles import (BBOX, M3_SOUTH, M3_SURROUND, PINS, PITCH, UNIT, VIA4_X, box, build_ota,
                          build_tgate, drop, make_devices, place_turned, port, rect, stack,
                          strip_labels, unit_cell, unit_sizes, via1, via2, via3_at, via_array)

DEVICE_FOLDER = os.path.join("build", "magic", "sbq_int2")

# draw the capacitor array

SMALL = unit_sizes("sbq_cap_int2")["ci"][-1]

# Read the map north row first, columns west to east: B = CB, C = CD, F = CF,
# I and i = Ci (full and small unit), D = dummy. A ring of dummies surrounds it.
ARRANGEMENT = [
    "D C B D B C D",
    "C B C B C C B",
    "B C C F C B C",
    "B C I B i C B",
    "D C B C B C D",
]
ROWS, COLUMNS = len(ARRANGEMENT), len(ARRANGEMENT[0].split())
RING_I, RING_J = COLUMNS // 2 + 1, ROWS // 2 + 1

NETS = {"B": ("cb_top", "cb_bottom"), "C": ("cd_top", "cd_bottom"), "F": ("cf_top", "cf_bottom"),
        "I": ("ci_top", "ci_bottom"), "i": ("ci_top", "ci_bottom"), "D": ("agnd", "agnd")}

# Offset the met5 top straps from the row centre and the met2 bottom straps from the column centre
TOP_TRACK = {"cb_top": 3.2, "cd_top": -3.2, "cf_top": 0.0, "ci_top": 0.0}
BOTTOM_TRACK = {"cb_bottom": -4.4, "cd_bottom": 0.0, "ci_bottom": 4.4}

# Size the mesh gaps and the straps
MESH_GAP = 0.4
VIA2_GAP = 0.2
STRAP2_WIDTH = 0.8
STRAP5_WIDTH = 1.6

# Join the bottom nets on met1 under the south dummy row, and run one strap of each on to a met3 pad
BUS_OFFSET = {"cb_bottom": 4.0, "cd_bottom": 0.0, "ci_bottom": -4.0}
PIN_COLUMN = {"cb_bottom": 0, "cd_bottom": 0, "ci_bottom": 1}
PAD = 2.0
PAD_TOP = -RING_J * PITCH - UNIT[1] / 2 - 1.57
PAD_BOTTOM = PAD_TOP - PAD

# Take cf_bottom out on met3 in the channel east of the centre column
CF_X = PITCH / 2
CF_WIDTH = 0.4
SHIELD_WIDTH = 1.2

# Join the top nets on met4 buses east of the ring, and run every strap on to the east edge
RING_EAST = RING_I * PITCH + UNIT[0] / 2 + M3_SURROUND
BUS_X = {"cd_top": RING_EAST + 1.77, "cb_top": RING_EAST + 5.37}
BUS_WIDTH = 2.0
EAST_EDGE = RING_EAST + 9.37

ORIGIN = (-RING_EAST, PAD_BOTTOM)


def unit_kind(i, j):
    if abs(i) == RING_I or abs(j) == RING_J:
        return "D"
    return ARRANGEMENT[RING_J - 1 - j].split()[i + RING_I - 1]


def unit_kind_row(j):
    return [unit_kind(i, j) for i in range(-RING_I, RING_I + 1)]


def unit_size(kind):
    return SMALL if kind == "i" else UNIT


def array_sites():
    return [(i, j) for j in range(-RING_J, RING_J + 1) for i in range(-RING_I, RING_I + 1)]


def array_pins():
    """Pin name: (layer, x, y) in the cell's own coordinates."""
    def moved(layer, x, y):
        return layer, round(x - ORIGIN[0], 3), round(y - ORIGIN[1], 3)

    pins = {}
    for net, column in PIN_COLUMN.items():
        pins[net] = moved("met3", column * PITCH + BOTTOM_TRACK[net], PAD_BOTTOM + PAD / 2)
    pins["cf_bottom"] = moved("met3", CF_X, PAD_BOTTOM + PAD / 2)
    pin_rows = {"cb_top": 2, "cd_top": -2, "cf_top": 0, "ci_top": -1}
    for net, row in pin_rows.items():
        pins[net] = moved("met5", EAST_EDGE - 0.8, row * PITCH + TOP_TRACK[net])
    pins["agnd"] = moved("met4", RING_I * PITCH, -RING_J * PITCH - 6.0)
    return pins


ARRAY_PINS = array_pins()


def build_array(lib):
    unit = unit_cell("sbq_mim_unit", UNIT, [3.2, 0.0, -3.2])
    small = unit_cell("sbq_mim_small", SMALL, [0.0])
    lib.add(unit, small)
    top = gdstk.Cell("sbq_cap_int2")

    # Place the units
    for i, j in array_sites():
        top.add(gdstk.Reference(small if unit_kind(i, j) == "i" else unit, (i * PITCH, j * PITCH)))

    # Join the dummies: met3, met4 and a via3 column across every gap between two of them
    half = UNIT[0] / 2
    cells = set(array_sites())
    for i, j in cells:
        for di, dj in ((1, 0), (0, 1)):
            if (i + di, j + dj) not in cells or unit_kind(i, j) != "D" or unit_kind(i + di, j + dj) != "D":
                continue
            x, y = i * PITCH, j * PITCH
            if di:
                gap = (x + half, y - 6.0, x + PITCH - half, y + 6.0)
                rect(top, "met4", gap[0] - 1.0, gap[1], gap[2] + 1.0, gap[3])
            else:
                gap = (x - 6.0, y + half, x + 6.0, y + PITCH - half)
                rect(top, "met4", gap[0], gap[1] - 1.0, gap[2], gap[3] + 1.0)
            if di and j == -RING_J and x < CF_X < x + PITCH:
                continue  # leave the cf_bottom channel open on met3
            rect(top, "met3", *gap)
            cx, cy = (gap[0] + gap[2]) / 2, (gap[1] + gap[3]) / 2
            if di:
                via_array(top, "via3", cx - 0.1, gap[1] + 0.2, cx + 0.1, gap[3] - 0.2, 0.2, 0.4)
            else:
                via_array(top, "via3", gap[0] + 0.2, cy - 0.1, gap[2] - 0.2, cy + 0.1, 0.2, 0.4)

    # Fill every gap between top plates with an agnd met4 mesh, which hides the plate edges
    # and the met2 straps from the met5 straps above
    east, north = half + M3_SURROUND + MESH_GAP, half + M3_SOUTH + MESH_GAP
    outer_x = RING_I * PITCH + half + M3_SURROUND
    outer_y = RING_J * PITCH + half + M3_SURROUND
    for i in range(-RING_I, RING_I):
        rect(top, "met4", i * PITCH + east, -outer_y - M3_SOUTH + M3_SURROUND, (i + 1) * PITCH - east, outer_y)
    for j in range(-RING_J, RING_J):
        rect(top, "met4", -outer_x, j * PITCH + east, outer_x, (j + 1) * PITCH - north)

    # Drop the bottom plates to met2 straps
    straps = {}
    for i, j in array_sites():
        kind = unit_kind(i, j)
        if kind not in "BCIi":
            continue
        net = NETS[kind][1]
        x = i * PITCH + BOTTOM_TRACK[net]
        y = j * PITCH - unit_size(kind)[1] / 2 - VIA2_GAP - 0.1
        via_array(top, "via2", x - 0.3, y - 0.1, x + 0.3, y + 0.1, 0.2, 0.4)
        straps.setdefault((net, i), []).append(y)

    # Run the straps south to the met1 buses, and one of each net on to its pad
    bus_ends = {}
    for (net, i), ys in straps.items():
        x = i * PITCH + BOTTOM_TRACK[net]
        bus_y = -RING_J * PITCH + BUS_OFFSET[net]
        pinned = PIN_COLUMN[net] == i
        low = PAD_BOTTOM + 0.3 if pinned else bus_y - 0.5
        rect(top, "met2", x - STRAP2_WIDTH / 2, low, x + STRAP2_WIDTH / 2, max(ys) + 0.2)
        via_array(top, "via1", x - 0.3, bus_y - 0.4, x + 0.3, bus_y + 0.4, 0.15, 0.32)
        bus_ends.setdefault(net, []).append(x)
        if pinned:
            rect(top, "met3", x - PAD / 2, PAD_BOTTOM, x + PAD / 2, PAD_TOP)
            via_array(top, "via2", x - 0.3, PAD_BOTTOM + 0.5, x + 0.3, PAD_TOP - 0.5, 0.2, 0.4)
    for net, xs in bus_ends.items():
        bus_y = -RING_J * PITCH + BUS_OFFSET[net]
        rect(top, "met1", min(xs) - 0.5, bus_y - 0.5, max(xs) + 0.5, bus_y + 0.5)

    # Take cf_bottom out on met3 down the channel, under an agnd met4 shield
    cf_south = -UNIT[1] / 2 - M3_SOUTH
    rect(top, "met3", half, cf_south, CF_X + CF_WIDTH / 2, cf_south + 0.8)
    rect(top, "met3", CF_X - CF_WIDTH / 2, PAD_TOP, CF_X + CF_WIDTH / 2, cf_south + 0.8)
    rect(top, "met3", CF_X - PAD / 2, PAD_BOTTOM, CF_X + PAD / 2, PAD_TOP)
    rect(top, "met4", CF_X - SHIELD_WIDTH / 2, -RING_J * PITCH, CF_X + SHIELD_WIDTH / 2, cf_south + 1.0)

    # Lift the top plates to met5 straps that run east over the ring
    reach = {}
    for i, j in array_sites():
        kind = unit_kind(i, j)
        if kind == "D":
            continue
        net = NETS[kind][0]
        y = j * PITCH + TOP_TRACK[net]
        for dx in VIA4_X:
            box(top, "via4", i * PITCH + dx, y, 0.8, 0.8)
        reach[(net, j)] = min(reach.get((net, j), i), i)
    for (net, j), i in reach.items():
        y = j * PITCH + TOP_TRACK[net]
        rect(top, "met5", i * PITCH + VIA4_X[0] - 0.8, y - STRAP5_WIDTH / 2, EAST_EDGE, y + STRAP5_WIDTH / 2)
        if net in BUS_X:
            box(top, "via4", BUS_X[net], y, 0.8, 0.8)

    # Join the rows on the met4 buses
    for net, x in BUS_X.items():
        ys = [j * PITCH + TOP_TRACK[net] for (name, j) in reach if name == net]
        rect(top, "met4", x - BUS_WIDTH / 2, min(ys) - 1.0, x + BUS_WIDTH / 2, max(ys) + 1.0)

    # Move the origin to the lower left corner
    for shape in top.polygons:
        shape.translate(-ORIGIN[0], -ORIGIN[1])
    for reference in top.references:
        reference.origin = (reference.origin[0] - ORIGIN[0], reference.origin[1] - ORIGIN[1])
    lib.add(top)
    return top


# assemble the integrator

# Tracks of the channel under the array, top first, and of the clock bus under the switch row
SIGNAL_TRACKS = ["vout", "cd_signal", "cf_signal", "v1", "agnd", "shared_ground", "vg"]
CLOCK_TRACKS = ["p1", "p1b", "p2", "p2b", "p1e", "p1eb", "p2e", "p2eb", "rs", "rsb"]
TRACK_PITCH = 1.6
TRACK_WIDTH = 0.6

# Switches west to east: (a, b, on, onb). The v1 and signal-plate gates sit at the west end,
# away from the vg and shared_ground gates.
SWITCHES = [
    ("cd_signal", "v1", "p1", "p1b"),
    ("cd_signal", "agnd", "p2", "p2b"),
    ("cf_signal", "agnd", "p2", "p2b"),
    ("cf_signal", "vout", "p1", "p1b"),
    ("vg", "vout", "rs", "rsb"),
    ("shared_ground", "vg", "p1e", "p1eb"),
    ("shared_ground", "agnd", "p2e", "p2eb"),
]
SWITCH_X = 120.0
OTA_GAP = 3.0
PORT_X = SWITCH_X - 6.0


def build_int2(lib):
    tgate = build_tgate(lib, DEVICE_FOLDER)
    ota = build_ota(lib, DEVICE_FOLDER)
    array = build_array(lib)
    top = gdstk.Cell("sbq_int2")
    lib.add(top)
    pins = {name: (x, y) for name, (layer, x, y) in ARRAY_PINS.items()}
    (_, _), (array_east, _) = array.bounding_box()
    top.add(gdstk.Reference(array))

    # place OTA2 east of the array, turned so that its pins face the channel
    ota_x = array_east + OTA_GAP
    ota_east = ota_x + BBOX["sbq_ota"][2]
    for name, (layer, x, y) in place_turned(top, ota, ota_x, 0.0).items():
        pins["ota_" + name] = (x, y)

    # lay out the channel tracks and the switch row under them
    track_y = {net: -2.2 - TRACK_PITCH * k for k, net in enumerate(SIGNAL_TRACKS)}
    row_top = track_y["vg"] - 1.6
    tile_width, tile_height = BBOX["sbq_tgate"][2], BBOX["sbq_tgate"][3]
    row_bottom = row_top - tile_height
    clock_y = {net: row_bottom - TRACK_PITCH * (k + 1) for k, net in enumerate(CLOCK_TRACKS)}
    reach = {}

    # place the switches and raise their pins to the tracks
    gate = PINS["sbq_tgate"]
    for k, (a, b, on, onb) in enumerate(SWITCHES):
        x = SWITCH_X + k * tile_width
        top.add(gdstk.Reference(tgate, (x, row_bottom)))
        for pin, net in (("a", a), ("b", b)):
            px = x + gate[pin][1]
            drop(top, px, row_top, track_y[net])
            reach.setdefault(net, []).append(px)
        for pin, net in (("on", on), ("onb", onb)):
            px = x + gate[pin][1]
            drop(top, px, row_bottom + 0.2, clock_y[net])
            reach.setdefault(net, []).append(px)
    row_east = SWITCH_X + len(SWITCHES) * tile_width

    # bring the array's bottom plates down from their pads
    rect(top, "met3", pins["cb_bottom"][0] - 0.3, track_y["vout"], pins["cb_bottom"][0] + 0.3, 0.5)
    reach["vout"].append(pins["cb_bottom"][0])
    # The cd_bottom pad sits on its met2 strap already, the cf_bottom pad is met3 alone.
    x = pins["cd_bottom"][0]
    drop(top, x, 0.5, track_y["cd_signal"])
    reach["cd_signal"].append(x)
    x = pins["cf_bottom"][0]
    via2(top, x, 0.5)
    drop(top, x, 0.5, track_y["cf_signal"])
    reach["cf_signal"].append(x)

    # bring the top-plate buses down east of the array on met4
    joins = {"vg": ("cb_top", "ci_top"), "shared_ground": ("cd_top", "cf_top")}
    for net, (bus, strap) in joins.items():
        x = BUS_X[bus] - ORIGIN[0]
        letter = "B" if bus == "cb_top" else "C"
        rows = [j for j in range(-RING_J, RING_J + 1) if letter in unit_kind_row(j)]
        top_end = min(rows) * PITCH + TOP_TRACK[bus] - ORIGIN[1]
        rect(top, "met4", x - BUS_WIDTH / 2, track_y[net] - 0.3, x + BUS_WIDTH / 2, top_end)
        via3_at(top, x, track_y[net])
        reach[net].append(x)
        strap_bus = BUS_X["cb_top" if strap == "ci_top" else "cd_top"] - ORIGIN[0]
        box(top, "via4", strap_bus, pins[strap][1], 0.8, 0.8)

    # join agnd to the dummy ring
    ring_x = pins["agnd"][0]
    rect(top, "met4", ring_x - 0.6, track_y["agnd"] - 0.3, ring_x + 0.6, 4.0)
    via3_at(top, ring_x, track_y["agnd"])
    reach["agnd"].append(ring_x)

    # drop the OTA pins to their tracks
    for pin, net in (("out", "vout"), ("inn", "vg"), ("inp", "agnd")):
        x, y = pins["ota_" + pin]
        via2(top, x, y + 0.1)
        drop(top, x, y + 0.1, track_y[net])
        reach[net].append(x)

    # draw the tracks, the ports at their west ends
    reach["v1"].append(PORT_X)
    for net in CLOCK_TRACKS:
        reach[net].append(PORT_X)
    for net, y in list(track_y.items()) + list(clock_y.items()):
        xs = reach[net]
        rect(top, "met3", min(xs) - 0.9, y - TRACK_WIDTH / 2, max(xs) + 0.9, y + TRACK_WIDTH / 2)
        if net in CLOCK_TRACKS or net in ("v1", "vout", "agnd"):
            port(top, net, "met3", min(xs), y)
    port(top, "vh", "met3", *pins["ci_bottom"])
    for name in ("vbn", "vbnc"):
        x, y = pins["ota_" + name]
        port(top, name, "met3", x, y + 0.1)

    # join vss from the switch rails to the OTA's substrate ring
    vss_x, vss_y = pins["ota_vss"]
    rect(top, "met1", row_east - 0.5, row_bottom, vss_x + 0.3, row_bottom + 0.48)
    rect(top, "met2", vss_x - 0.25, row_bottom, vss_x + 0.25, vss_y + 0.155)
    via1(top, vss_x, row_bottom + 0.24, horizontal=True)
    via1(top, vss_x, vss_y, horizontal=True)
    port(top, "vss", "met1", row_east + 1.0, row_bottom + 0.24)

    # join vdd from the switch rails to the OTA's well ring over met4
    vdd_ring_x, vdd_y = pins["ota_vdd"]
    rail_y = row_bottom + gate["vdd"][2]
    stack(top, vdd_ring_x, vdd_y, top="met4")
    east = ota_east + 2.0
    rect(top, "met4", vdd_ring_x - 0.3, vdd_y - 0.4, east, vdd_y + 0.4)
    rect(top, "met4", east - 0.8, rail_y - 0.4, east, vdd_y + 0.4)
    rect(top, "met4", row_east + 0.5, rail_y - 0.4, east, rail_y + 0.4)
    rect(top, "met1", row_east - 0.5, rail_y - 0.25, row_east + 2.0, rail_y + 0.25)
    stack(top, row_east + 1.3, rail_y, top="met4")
    port(top, "vdd", "met4", east - 0.4, (rail_y + vdd_y) / 2)

    strip_labels(lib, "sbq_int2")
    return top


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "sbq_int2.gds")
    make_devices(DEVICE_FOLDER)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = build_int2(lib)
    os.makedirs(os.path.dirname(target), exist_ok=True)
    lib.write_gds(target)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {target}: sbq_int2 {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    sys.exit(main())
