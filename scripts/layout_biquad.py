# sbq_biquad layout

import math
import os
import sys

import gdstk

from layout_tiles import (CLOCK_TRACKS, DEVICES, PINS, TEXT, box, build_tgate, make_devices, place_tgates,
                          rect, stack, via2, via3, via_array)

GDS = os.path.join("build", "gds")
NAME = "sbq_biquad"

# Mirror int1 so that both arrays meet at the gap, with vh short between their pads and both
# switch rows on one clock bus. int2 sits one track pitch higher, because it has one channel
# track more, so that both sets of clock tracks line up.
INT_WIDTH = 339.85
GAP = 10.0
INT2_RAISE = 1.6

# Keep the clock generator this far west of int1, at the west end of the bus
CLKGEN_GAP = 4.0

# Rails of both switch rows, which the T/H gate shares
VDD_RAIL = -12.105
VSS_RAIL = -20.43
ROW_BOTTOM = -20.67

# Horizontal runs between the integrators, and the heights of vh on each side
V1_NORTH, V1_SOUTH = -2.2, -5.4
VOUT_NORTH, VOUT_SOUTH = -0.6, -5.4
AGND_Y = -7.0
VH_WEST, VH_EAST = 1.0, 2.6

# North runs of the bias lines above both arrays, and the bias above them
VBNC_Y = 142.5
VBN_Y = 145.0
BIAS_Y = 150.0

# Margin and supply rings, vss outside vdd, each 2 um wide on met4
EDGE = 14.0
RING = {"vss": 2.0, "vdd": 6.0}
RING_WIDTH = 2.0
NORTH = 256.0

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


def placed(pins, dx, dy, mirror_width=None):
    """Pins of a cell placed at (dx, dy), mirrored about its vertical centre line if a width is given."""
    return {name: (layer, dx + (mirror_width - x if mirror_width else x), dy + y)
            for name, (layer, x, y) in pins.items()}


def hline(cell, layer, x0, x1, y, width=LINE):
    rect(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vline(cell, layer, x, y0, y1, width=0.3):
    rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def pin(cell, name, layer, x, y, size=0.6):
    box(cell, layer, x, y, size, size)
    cell.add(gdstk.Label(name, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


class Rings:
    """Supply rings on met4 and the straps that join them from inside."""

    def __init__(self, cell, west, south, east, north):
        self.cell = cell
        self.box = (west, south, east, north)
        self.lines = {}
        for net, inset in RING.items():
            x0, y0, x1, y1 = west + inset, south + inset, east - inset, north - inset
            half = RING_WIDTH / 2
            for a, b, c, d in ((x0 - half, y0 - half, x1 + half, y0 + half),
                               (x0 - half, y1 - half, x1 + half, y1 + half),
                               (x0 - half, y0 - half, x0 + half, y1 + half),
                               (x1 - half, y0 - half, x1 + half, y1 + half)):
                rect(cell, "met4", a, b, c, d)
            self.lines[net] = (x0, y0, x1, y1)

    def strap(self, net, x, y, side):
        """Run a met4 strap from (x, y) north or south onto the ring of net, under vdd's ring on met3."""
        x0, y0, x1, y1 = self.lines[net]
        end = y0 if side == "south" else y1
        if net == "vss":
            inner = self.lines["vdd"][1] if side == "south" else self.lines["vdd"][3]
            way = -1 if side == "south" else 1
            clear = RING_WIDTH / 2 + 1.5
            near, far = inner - way * clear, inner + way * clear
            vline(self.cell, "met4", x, y, near + way * 0.7, 1.2)
            vline(self.cell, "met3", x, near - way * 0.7, far + way * 0.7, 1.2)
            for at in (near, far):
                via_array(self.cell, "via3", x - 0.5, at - 0.5, x + 0.5, at + 0.5, 0.2, 0.4)
            vline(self.cell, "met4", x, far - way * 0.7, end, 1.2)
        else:
            vline(self.cell, "met4", x, y, end, 1.2)


def build(target):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    folder = os.path.join("build", "magic", NAME)
    make_devices(folder, DEVICES)
    tgate = build_tgate(lib, folder)
    int1, int1_pins = read_cell(lib, os.path.join(GDS, "sbq_int1.gds"))
    int2, int2_pins = read_cell(lib, os.path.join(GDS, "sbq_int2.gds"))
    clkgen, clkgen_pins = read_cell(lib, os.path.join(GDS, "sbq_clkgen.gds"))
    bias, bias_pins = read_cell(lib, os.path.join(GDS, "sbq_bias.gds"))
    top = gdstk.Cell(NAME)
    lib.add(top)

    # lay out the row from the clock generator east
    (cx0, _), (cx1, _) = clkgen.bounding_box()
    x1 = EDGE + (cx1 - cx0) + CLKGEN_GAP
    x2 = x1 + INT_WIDTH + GAP
    gap_middle = x1 + INT_WIDTH + GAP / 2

    # place the integrators
    print("placing the integrators")
    top.add(gdstk.Reference(int1, (x1 + INT_WIDTH, 0.0), rotation=math.pi, x_reflection=True))
    top.add(gdstk.Reference(int2, (x2, INT2_RAISE)))
    one = placed(int1_pins, x1, 0.0, INT_WIDTH)
    two = placed(int2_pins, x2, INT2_RAISE)
    for net in CLOCK_TRACKS + ["agnd", "vdd", "vss"]:
        assert abs(one[net][2] - two[net][2]) < 1e-6, f"{net} tracks do not line up"

    # place the clock generator at the west end of the bus, outputs on the clock tracks
    print("placing the clock generator")
    clk_x = EDGE - cx0
    clk_y = one["p1"][2] - clkgen_pins["p1"][2]
    top.add(gdstk.Reference(clkgen, (clk_x, clk_y)))
    gen = placed(clkgen_pins, clk_x, clk_y)
    for net in CLOCK_TRACKS:
        assert abs(gen[net][2] - one[net][2]) < 1e-6, f"clock generator's {net} is off its track"

    # run the clock bus from the generator under int1 to int2's ports
    print("drawing the clock bus")
    for net in CLOCK_TRACKS:
        hline(top, "met3", gen[net][1], two[net][1], one[net][2])

    # place the T/H gate in the gap on the row rails, gates down to p1 and p1b
    (_, _), (tile_width, tile_height) = tgate.bounding_box()
    print(f"placing the T/H gate, {tile_width:.2f} x {tile_height:.2f} um")
    hold_x = gap_middle - PINS["sbq_tgate"]["a"][1] - 0.5
    place_tgates(top, tgate, hold_x, ROW_BOTTOM, 1)
    hold = placed(PINS["sbq_tgate"], hold_x, ROW_BOTTOM)
    for gate, net in (("on", "p1"), ("onb", "p1b")):
        _, x, y = hold[gate]
        vline(top, "met2", x, y, one[net][2], 0.26)
        via2(top, x, one[net][2])
    for net, width in (("vdd", 0.5), ("vss", 0.48)):
        hline(top, "met1", one[net][1] - 1.0, two[net][1] + 1.0, one[net][2], width)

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
    cross_vout, cross_v1 = x1 + INT_WIDTH - 70.0, x1 + INT_WIDTH - 65.0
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

    # place the bias north of int1's array, its lines down onto the north runs
    print("placing the bias")
    (bx0, by0), (bx1, _) = bias.bounding_box()
    bias_x = x1 + INT_WIDTH - 10.0 - bx1
    top.add(gdstk.Reference(bias, (bias_x, BIAS_Y - by0)))
    three = placed(bias_pins, bias_x, BIAS_Y - by0)
    for net, y, x in (("vbnc", VBNC_Y, x1 + INT_WIDTH - 6.5), ("vbn", VBN_Y, x1 + INT_WIDTH - 3.5)):
        _, pin_x, pin_y = three[net]
        hline(top, "met3", pin_x, x + 0.3, pin_y)
        vline(top, "met3", x, pin_y + 0.3, y, 0.6)
        via3(top, x, y)

    # find the outer edges
    east = x2 + INT_WIDTH + EDGE
    (_, gen_south), _ = clkgen.bounding_box()
    south = clk_y + gen_south - EDGE
    rings = Rings(top, 0.0, south, east, NORTH)

    # join the row rails, the clock generator and the bias to the rings
    print("drawing the supplies")
    for x in (x1 + INT_WIDTH - 45.0, x2 + 60.0):
        for net, dx in (("vdd", 0.0), ("vss", 4.0)):
            stack(top, x + dx, one[net][2], top="met4")
            rings.strap(net, x + dx, one[net][2], "south")
    _, vss_x, vss_y = gen["vss"]
    _, vdd_x, vdd_y = gen["vdd"]
    west_edge = clk_x + cx0
    hline(top, "met1", west_edge - 3.0, vss_x, vss_y, 0.5)
    vline(top, "met1", west_edge - 2.75, vss_y, vss_y - 3.0, 0.5)
    stack(top, west_edge - 2.75, vss_y - 2.75, top="met4")
    rings.strap("vss", west_edge - 2.75, vss_y - 2.75, "south")
    hline(top, "met1", west_edge - 4.75, vdd_x, vdd_y, 0.5)
    vline(top, "met1", west_edge - 4.5, vdd_y, vdd_y - 3.5, 0.5)
    stack(top, west_edge - 4.5, vdd_y - 3.5, top="met4")
    rings.strap("vdd", west_edge - 4.5, vdd_y - 3.5, "south")
    for net, reach in (("vss", 3.0), ("vdd", 6.0)):
        _, x, y = three[net]
        hline(top, "met1", bias_x + bx0 - reach - 0.5, x, y, 0.5)
        stack(top, bias_x + bx0 - reach, y, top="met4")
        rings.strap(net, bias_x + bx0 - reach, y, "north")
    pin(top, "vdd", "met4", rings.lines["vdd"][0], (rings.lines["vdd"][1] + rings.lines["vdd"][3]) / 2, 1.0)
    pin(top, "vss", "met4", rings.lines["vss"][0], (rings.lines["vss"][1] + rings.lines["vss"][3]) / 2, 1.0)

    # take clk and rst out to the west edge
    print("drawing the ports")
    for net in ("clk", "rst"):
        _, x, y = gen[net]
        hline(top, "met3", 0.0, x, y, 0.4)
        pin(top, net, "met3", 0.3, y, 0.4)

    # take ibias and pd out to the north edge, and pd on down the west side to the clock generator
    for net, x in (("ibias", bias_x + bx0 - 10.0), ("pd", bias_x + bx0 - 12.0)):
        _, pin_x, pin_y = three[net]
        hline(top, "met3", x - 0.3, pin_x, pin_y)
        via2(top, x, pin_y)
        vline(top, "met2", x, pin_y, NORTH, 0.3)
        pin(top, net, "met2", x, NORTH - 0.3)
    _, pd_x, pd_y = gen["pd"]
    down_x = west_edge - 1.25
    hline(top, "met3", down_x - 0.3, bias_x + bx0 - 11.7, NORTH - 3.0)
    via2(top, bias_x + bx0 - 12.0, NORTH - 3.0)
    via2(top, down_x, NORTH - 3.0)
    vline(top, "met2", down_x, pd_y, NORTH - 3.0, 0.3)
    via2(top, down_x, pd_y)
    hline(top, "met3", down_x, pd_x, pd_y, 0.4)

    # take vin up the gap to the north edge
    _, vin_x, vin_top = hold["a"]
    vline(top, "met2", vin_x, vin_top, NORTH, 0.26)
    pin(top, "vin", "met2", vin_x, NORTH - 0.3)

    # take vout out to the east edge on met3, and agnd onto a met4 strap there
    for net in ("vout", "agnd"):
        _, x, y = two[net]
        hline(top, "met3", x + 150.0, east - 10.0, y)
    pin(top, "vout", "met3", east - 10.3, two["vout"][2])
    strap_x = east - 11.0
    via_array(top, "via3", strap_x - 0.5, AGND_Y - 0.2, strap_x + 0.5, AGND_Y + 0.2, 0.2, 0.4)
    vline(top, "met4", strap_x, AGND_Y - 6.0, AGND_Y + 6.0, 1.2)
    pin(top, "agnd", "met4", strap_x, AGND_Y + 5.0, 1.0)

    for cell in lib.cells:
        if cell.name != NAME:
            cell.remove(*cell.labels)
    os.makedirs(os.path.dirname(target), exist_ok=True)
    lib.write_gds(target)
    (left, bottom), (right, upper) = top.bounding_box()
    print(f"wrote {target}: {NAME} {right - left:.2f} x {upper - bottom:.2f} um, "
          f"{(right - left) * (upper - bottom):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(build(sys.argv[1] if len(sys.argv) > 1 else os.path.join(GDS, f"{NAME}.gds")))
