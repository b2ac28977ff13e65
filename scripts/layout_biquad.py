# sbq_biquad layout

import os
import sys

import gdstk

from layout_tiles import (DEVICES, LAYER, PINS, TEXT, box, build_tgate, make_devices, rect, via1, via2,
                          via3, via_array)

GDS = os.path.join("build", "gds")
NAME = "sbq_biquad"

# Mirror int1 so that both arrays meet at the gap, with vh short between their pads and the
# two switch rows facing one clock bus. int2 sits one track pitch higher, because it has one
# channel track more, so that both sets of clock tracks line up.
INT_WIDTH = 339.85
GAP = 10.0
INT2_RAISE = 1.6
X1 = 12.0
X2 = X1 + INT_WIDTH + GAP

# Rails of both switch rows, which the T/H gate shares
VDD_RAIL = -12.105
VSS_RAIL = -20.43
ROW_BOTTOM = -20.67

# Horizontal runs between the integrators, and the heights of vh on each side
V1_NORTH, V1_SOUTH = -2.2, -5.4
VOUT_NORTH, VOUT_SOUTH = -0.6, -5.4
AGND_Y = -7.0
VH_WEST, VH_EAST = 1.0, 2.6

# North runs of the bias lines above both arrays
VBNC_Y = 142.5
VBN_Y = 145.0

# Margin of the outer edges, south supply stripes and the top of the cell
EDGE = 12.0
STRIPE = {"vdd": -80.0, "vss": -84.0}
NORTH = 300.0

CLOCKS = ["p1", "p1b", "p2", "p2b", "p1e", "p1eb", "p2e", "p2eb", "rs", "rsb"]
LINE = 0.6


def layer_name(number):
    return next(name for name, (layer, _) in TEXT.items() if layer == number)


def read_cell(lib, path):
    """Add every cell of a GDS file that the library lacks, and return its top cell and labels."""
    print(f"reading {path}")
    source = gdstk.read_gds(path)
    names = {cell.name for cell in lib.cells}
    for cell in source.cells:
        if cell.name not in names:
            lib.add(cell)
    top = source.top_level()[0]
    pins = {label.text: (layer_name(label.layer), label.origin[0], label.origin[1]) for label in top.labels}
    return top, pins


def placed(pins, mirror, dx, dy, width=0.0):
    return {name: (layer, (dx + width - x) if mirror else (dx + x), dy + y)
            for name, (layer, x, y) in pins.items()}


def hline(cell, layer, x0, x1, y, width=LINE):
    rect(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vline(cell, layer, x, y0, y1, width=0.3):
    rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def stack(cell, x, y):
    """Drop vias from met1 up to met4 at one point."""
    via1(cell, x, y, horizontal=True)
    via2(cell, x, y)
    via3(cell, x, y)


def pin(cell, name, layer, x, y):
    box(cell, layer, x, y, 0.6, 0.6)
    cell.add(gdstk.Label(name, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def build(target):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    folder = os.path.join("build", "magic", NAME)
    make_devices(folder, DEVICES)
    tgate = build_tgate(lib, folder)
    int1, int1_pins = read_cell(lib, os.path.join(GDS, "sbq_int1.gds"))
    int2, int2_pins = read_cell(lib, os.path.join(GDS, "sbq_int2.gds"))
    top = gdstk.Cell(NAME)
    lib.add(top)

    # place the integrators
    print("placing the integrators")
    top.add(gdstk.Reference(int1, (X1 + INT_WIDTH, 0.0), rotation=3.141592653589793, x_reflection=True))
    top.add(gdstk.Reference(int2, (X2, INT2_RAISE)))
    one = placed(int1_pins, True, X1, 0.0, INT_WIDTH)
    two = placed(int2_pins, False, X2, INT2_RAISE)
    for pins in (one, two):
        for net in CLOCKS + ["v1", "vout", "agnd"]:
            assert abs(pins[net][2] - one[net][2]) < 1e-6 or net in ("v1", "vout"), net

    # join the clock tracks of both rows across the gap
    print("drawing the clock bus")
    bus_west, bus_east = one["p1"][1], two["p1"][1]
    for net in CLOCKS:
        hline(top, "met3", bus_west, bus_east, one[net][2])

    # place the T/H gate in the gap on the row rails, gates down to p1 and p1b
    print("placing the T/H gate")
    gap_middle = X1 + INT_WIDTH + GAP / 2
    hold_x = gap_middle - PINS["sbq_tgate"]["a"][1] - 0.5
    top.add(gdstk.Reference(tgate, (hold_x, ROW_BOTTOM)))
    hold = placed(PINS["sbq_tgate"], False, hold_x, ROW_BOTTOM)
    for gate, net in (("on", "p1"), ("onb", "p1b")):
        _, x, y = hold[gate]
        vline(top, "met2", x, y, one[net][2], 0.26)
        via2(top, x, one[net][2])
    for rail, y in (("vdd", VDD_RAIL), ("vss", VSS_RAIL)):
        width = 0.5 if rail == "vdd" else 0.48
        hline(top, "met1", one["vdd"][1] - 1.0, two["vdd"][1] + 1.0, y, width)

    # run vh from the T/H gate to both pads on met4, above the signal runs
    print("drawing vh")
    _, vh_x, vh_top = hold["b"]
    vline(top, "met2", vh_x, vh_top, VH_WEST, 0.26)
    via2(top, vh_x, VH_WEST)
    via3(top, vh_x, VH_WEST)
    hline(top, "met4", one["vh"][1], vh_x, VH_WEST)
    via3(top, one["vh"][1], VH_WEST)
    vline(top, "met4", vh_x, VH_WEST - 0.3, VH_EAST + 0.3, LINE)
    hline(top, "met4", vh_x, two["vh"][1], VH_EAST)
    via3(top, two["vh"][1], VH_EAST)

    # cross v1 and vout over in int1's free corner, then run them and agnd to int2
    print("drawing v1, vout and agnd")
    cross_vout, cross_v1 = X1 + INT_WIDTH - 70.0, X1 + INT_WIDTH - 65.0
    hline(top, "met3", one["vout"][1], cross_vout, VOUT_SOUTH)
    via2(top, cross_vout, VOUT_SOUTH)
    vline(top, "met2", cross_vout, VOUT_SOUTH, VOUT_NORTH)
    via2(top, cross_vout, VOUT_NORTH)
    hline(top, "met3", cross_vout, two["vout"][1], VOUT_NORTH)
    hline(top, "met3", one["v1"][1], cross_v1, V1_NORTH)
    via2(top, cross_v1, V1_NORTH)
    vline(top, "met2", cross_v1, V1_NORTH, V1_SOUTH)
    via2(top, cross_v1, V1_SOUTH)
    hline(top, "met3", cross_v1, two["v1"][1], V1_SOUTH)
    hline(top, "met3", one["agnd"][1], two["agnd"][1], AGND_Y)

    # carry vbn and vbnc over the north edge, down onto each OTA's pins on met4
    print("drawing vbn and vbnc")
    for net, y in (("vbnc", VBNC_Y), ("vbn", VBN_Y)):
        for pins in (one, two):
            _, x, pin_y = pins[net]
            via3(top, x, pin_y)
            vline(top, "met4", x, pin_y - 0.2, y + 0.5, 0.8)
        hline(top, "met4", one[net][1] - 0.4, two[net][1] + 0.4, y, 1.0)

    # take vout and agnd out to the east edge
    east = X2 + INT_WIDTH + EDGE
    for net in ("vout", "agnd"):
        _, x, y = two[net]
        hline(top, "met3", x + 150.0, east, y)

    # join the row rails to the south supply stripes
    print("drawing the supplies")
    for x in (X1 + INT_WIDTH - 45.0, X2 + 60.0):
        for net, y, dx in (("vdd", VDD_RAIL, 0.0), ("vss", VSS_RAIL, 4.0)):
            stack(top, x + dx, y)
            vline(top, "met4", x + dx, y, STRIPE[net], 1.2)

    # take vin up the gap to the north edge
    _, vin_x, vin_top = hold["a"]
    vline(top, "met2", vin_x, vin_top, NORTH, 0.26)
    pin(top, "vin", "met2", vin_x, NORTH - 0.3)

    for cell in lib.cells:
        if cell.name != NAME:
            cell.remove(*cell.labels)
    os.makedirs(os.path.dirname(target), exist_ok=True)
    lib.write_gds(target)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {target}: {NAME} {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(build(sys.argv[1] if len(sys.argv) > 1 else os.path.join(GDS, f"{NAME}.gds")))
