# Shared layout tiles

import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass

import gdstk

from gen_caps import ARRAYS, UNIT_SIDE_UM, build_capacitor

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
    "lvtn": (125, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# Magic takes w per finger, so the schematic's w is w times nf here.
DEVICES = {
    "tgate_n": ("nfet_01v8_lvt", "w 2 l 0.15 nf 1 guard 0 topc 0"),
    "tgate_p": ("pfet_01v8_lvt", "w 4 l 0.35 nf 1 guard 0 botc 0"),
}


def make_devices(folder, devices=None):
    """Draw every device (DEVICES unless given) with Magic's generators into folder/NAME.gds."""
    devices = DEVICES if devices is None else devices
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    lines = []
    for name, (kind, params) in devices.items():
        device = f"sky130::sky130_fd_pr__{kind}"
        lines += [
            f"load {name} -silent",
            f"{device}_draw [dict merge [{device}_defaults] {{{params}}}]",
            f"gds write {os.path.join(folder, name)}.gds",
        ]
    lines.append("quit -noprompt")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    with tempfile.TemporaryDirectory() as work:
        script = os.path.join(work, "devices.tcl")
        with open(script, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        print(f"drawing {len(devices)} devices with Magic")
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script],
                       cwd=work, check=True, capture_output=True, timeout=300)


# draw shapes, vias and taps

def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             *LAYER[layer]))


def box(cell, layer, x, y, width, height):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via1(cell, x, y, horizontal=False):
    box(cell, "via1", x, y, 0.15, 0.15)
    size = (0.32, 0.26) if horizontal else (0.26, 0.32)
    box(cell, "met1", x, y, *size)
    box(cell, "met2", x, y, *size)


def via2(cell, x, y):
    box(cell, "via2", x, y, 0.2, 0.2)
    box(cell, "met2", x, y, 0.37, 0.37)
    box(cell, "met3", x, y, 0.5, 0.5)


def via3(cell, x, y):
    box(cell, "via3", x, y, 0.2, 0.2)
    box(cell, "met3", x, y, 0.38, 0.38)
    box(cell, "met4", x, y, 0.38, 0.38)


def tap(cell, x0, y0, x1, y1, kind, wrap=True, margin=0.12):
    """Draw a contacted tap strip with li and met1 over it, long side along x or y."""
    along_x = (x1 - x0) >= (y1 - y0)
    rect(cell, "tap", x0, y0, x1, y1)
    if wrap:
        implant = "nsdm" if kind == "n" else "psdm"
        rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if kind == "n":
            rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    start, stop = (x0, x1) if along_x else (y0, y1)
    across = (y0 + y1) / 2 if along_x else (x0 + x1) / 2
    for layer, size, pitch, edge in (("licon", 0.17, 0.34, margin), ("mcon", 0.17, 0.36, margin)):
        count = int((stop - start - 2 * edge - size) / pitch) + 1
        first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
        for index in range(count):
            along = first + index * pitch
            if along_x:
                box(cell, layer, along, across, size, size)
            else:
                box(cell, layer, across, along, size, size)
    if along_x:
        rect(cell, "li", x0, across - 0.085, x1, across + 0.085)
        rect(cell, "met1", x0, across - 0.145, x1, across + 0.145)
    else:
        rect(cell, "li", across - 0.085, y0, across + 0.085, y1)
        rect(cell, "met1", across - 0.145, y0, across + 0.145, y1)


def label(cell, pins, name, layer, x, y):
    cell.add(gdstk.Label(name, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    pins[name] = (layer, round(x, 3), round(y, 3))


class Device:
    """A generator cell placed by translation, with its terminals found on met1."""

    def __init__(self, parent, master, x, y):
        self.x, self.y = x, y
        parent.add(gdstk.Reference(master, (x, y)))
        diff = [p.bounding_box() for p in master.polygons if (p.layer, p.datatype) == LAYER["diff"]]
        low, high = diff[0][0][1], diff[0][1][1]
        strips, pads = [], []
        for polygon in master.polygons:
            if (polygon.layer, polygon.datatype) != LAYER["met1"]:
                continue
            (a, b), (c, d) = polygon.bounding_box()
            shape = (a + x, b + y, c + x, d + y)
            (strips if b < high and d > low else pads).append(shape)
        self.strips = sorted(strips)
        self.pads = sorted(pads)
        self.diff = (low + y, high + y)

    def source(self):
        return self.strips[0::2]

    def drain(self):
        return self.strips[1::2]


def center(shape):
    return (shape[0] + shape[2]) / 2, (shape[1] + shape[3]) / 2


PINS = {}
BBOX = {}


def load(lib, folder, name):
    cell = gdstk.read_gds(os.path.join(folder, f"{name}.gds")).cells[0]
    cell.name = f"sbq_{name}"
    lib.add(cell)
    return cell


# place tiles and join them

def via_array(cell, layer, x0, y0, x1, y1, size, pitch):
    """Fill a box with as many vias as fit, centred."""
    nx, ny = int((x1 - x0 - size) / pitch + 1e-9) + 1, int((y1 - y0 - size) / pitch + 1e-9) + 1
    sx = (x0 + x1) / 2 - ((nx - 1) * pitch) / 2
    sy = (y0 + y1) / 2 - ((ny - 1) * pitch) / 2
    for a in range(nx):
        for b in range(ny):
            box(cell, layer, sx + a * pitch, sy + b * pitch, size, size)


def stack(cell, x, y, top="met3"):
    """Drop vias from met1 up to met3 or met4 at one point."""
    via1(cell, x, y, horizontal=True)
    via2(cell, x, y)
    if top == "met4":
        via3(cell, x, y)


def via3_at(cell, x, y):
    via_array(cell, "via3", x - 0.6, y - 0.1, x + 0.6, y + 0.1, 0.2, 0.4)


def drop(cell, x, y_from, y_to):
    """Run a met2 riser from a pin down or up to a met3 track."""
    rect(cell, "met2", x - 0.15, min(y_from, y_to), x + 0.15, max(y_from, y_to))
    via2(cell, x, y_to)


def port(cell, name, layer, x, y):
    box(cell, layer, x, y, 0.6, 0.6)
    cell.add(gdstk.Label(name, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def place_south(parent, cell, x, y, turn=True):
    """Place a tile with its north edge facing south and its box's lower left corner at (x, y).

    The tile is turned by half a turn, or with turn=False mirrored about its x axis, which keeps
    the order of its pins along x. Return its pins there.
    """
    width, height = BBOX[cell.name][2], BBOX[cell.name][3]
    if turn:
        parent.add(gdstk.Reference(cell, (x + width, y + height), rotation=math.pi))
    else:
        parent.add(gdstk.Reference(cell, (x, y + height), x_reflection=True))
    return {name: (layer, round((x + width - px) if turn else (x + px), 3), round(y + height - py, 3))
            for name, (layer, px, py) in PINS[cell.name].items()}


def strip_labels(lib, keep):
    for cell in lib.cells:
        if cell.name != keep:
            cell.remove(*cell.labels)


def shift(cell, dx, dy):
    for polygon in cell.polygons:
        polygon.translate(dx, dy)
    for item in cell.labels + cell.references:
        item.origin = (item.origin[0] + dx, item.origin[1] + dy)


def finish(lib, cell, pins):
    """Move the cell's lower left corner to the origin, record its pins and box and add it to the library."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    shift(cell, -x0, -y0)
    PINS[cell.name] = {name: (layer, round(x - x0, 3), round(y - y0, 3))
                       for name, (layer, x, y) in pins.items()}
    BBOX[cell.name] = (0.0, 0.0, round(x1 - x0, 3), round(y1 - y0, 3))
    lib.add(cell)
    return cell


# draw the transmission gate tile

TGATE_PITCH = 2.6
TGATE_RAIL = 0.48  # vss rail and its psdm, 0.125 um above and below the 0.23 um p-tap


def build_tgate(lib, folder):
    cell = gdstk.Cell("sbq_tgate")
    pins = {}
    width = TGATE_PITCH
    middle = width / 2

    # place nfet above the vss rail, gate contact down
    n_master = load(lib, folder, "tgate_n")
    n_pad = [p for p in n_master.polygons if (p.layer, p.datatype) == LAYER["met1"]]
    pad_low = min(p.bounding_box()[0][1] for p in n_pad)
    nfet = Device(cell, n_master, middle, 0.67 - pad_low)

    # place pfet in the well, gate contact up
    p_master = load(lib, folder, "tgate_p")
    well_low = [p.bounding_box()[0][1] for p in p_master.polygons
                if (p.layer, p.datatype) == LAYER["nwell"]][0]
    well_bottom = nfet.diff[1] + 0.345
    pfet = Device(cell, p_master, middle, well_bottom - well_low)
    gate_top = pfet.pads[0][3]
    rect(cell, "lvtn", middle - 0.355, nfet.diff[0] - 0.18, middle + 0.355, pfet.diff[1] + 0.18)

    # draw rails with their taps
    rail_top = gate_top + 0.165 + 0.5
    tap(cell, 0, 0.125, width, 0.355, "p", wrap=False)
    rect(cell, "met1", 0, 0, width, TGATE_RAIL)
    rect(cell, "psdm", 0, 0, width, TGATE_RAIL)
    tap(cell, 0.18, rail_top - 0.355, width - 0.18, rail_top - 0.125, "n", wrap=False)
    rect(cell, "met1", 0, rail_top - 0.5, width, rail_top)
    rect(cell, "nsdm", 0, rail_top - 0.5, width, rail_top)
    top = rail_top - 0.125 + 0.18
    rect(cell, "nwell", 0, well_bottom, width, top)
    label(cell, pins, "vss", "met1", middle, 0.24)
    label(cell, pins, "vdd", "met1", middle, rail_top - 0.25)

    # join drains and sources of both devices, then bring a and b down on met2
    gap_low, gap_high = nfet.strips[0][3] - 0.3, pfet.strips[0][1] + 0.3
    for side, name in ((-1, "a"), (1, "b")):
        n_strip = nfet.strips[0 if side < 0 else 1]
        inner = n_strip[2] if side < 0 else n_strip[0]
        rect(cell, "met1", middle + side * 0.71, gap_low, inner, gap_high)
        x = middle + side * 0.5
        via1(cell, x, (gap_low + gap_high) / 2)
        rect(cell, "met2", x - 0.13, (gap_low + gap_high) / 2, x + 0.13, top)
        label(cell, pins, name, "met2", x, top - 0.1)

    # bring gates up from the bottom edge on met2
    for device, side, name in ((nfet, -1, "on"), (pfet, 1, "onb")):
        pad = device.pads[0]
        x, y = middle + side * 1.0, (pad[1] + pad[3]) / 2
        via1(cell, x, y, horizontal=True)
        rect(cell, "met1", x, pad[1], middle, pad[3])
        rect(cell, "met2", x - 0.13, 0, x + 0.13, y)
        label(cell, pins, name, "met2", x, 0.1)

    return finish(lib, cell, pins)


def place_tgates(cell, tgate, x, y, count):
    """Place count tiles side by side from (x, y) and return their x.

    The tiles' p-tap runs to their sides, so the row's psdm is carried 0.125 um past both ends.
    """
    width = BBOX[tgate.name][2]
    xs = [x + k * width for k in range(count)]
    for x_tile in xs:
        cell.add(gdstk.Reference(tgate, (x_tile, y)))
    rect(cell, "psdm", x - 0.125, y, x + count * width + 0.125, y + TGATE_RAIL)
    return xs



# place rows of devices in tap rings

def extent(master):
    """Return the box of diff, poly and met1 of a generator cell."""
    shapes = [p.bounding_box() for p in master.polygons
              if (p.layer, p.datatype) in (LAYER["diff"], LAYER["poly"], LAYER["met1"])]
    return (min(b[0][0] for b in shapes), min(b[0][1] for b in shapes),
            max(b[1][0] for b in shapes), max(b[1][1] for b in shapes))


def ring(cell, x0, y0, x1, y1, kind, bottom=True):
    width = 0.29
    implant = "nsdm" if kind == "n" else "psdm"
    strips = [(x0, y1 - width, x1, y1, 0.12), (x0, y0, x0 + width, y1, 0.45),
              (x1 - width, y0, x1, y1, 0.45)]
    if bottom:
        strips.append((x0, y0, x1, y0 + width, 0.12))
    for a, b, c, d, margin in strips:
        tap(cell, a, b, c, d, kind, wrap=False, margin=margin)
        rect(cell, implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)


def row(cell, masters, y0, kind, left=None, right=None, bottom=True):
    """Place devices along x with aligned diffusion inside a tap ring whose outer bottom is y0."""
    margin, width = 0.4, 0.29
    below = max(Device(gdstk.Cell("probe"), master, 0, 0).diff[0] - extent(master)[1]
                for master, _ in masters)
    y_diff = y0 + width + margin + below
    devices = []
    for master, x in masters:
        probe = Device(gdstk.Cell("probe"), master, 0, 0)
        devices.append(Device(cell, master, x, y_diff - probe.diff[0]))
    boxes = [extent(master) for master, _ in masters]
    lows = [d.y + b[1] for d, b in zip(devices, boxes)]
    highs = [d.y + b[3] for d, b in zip(devices, boxes)]
    x_low = min(d.x + b[0] for d, b in zip(devices, boxes)) - margin - width
    x_high = max(d.x + b[2] for d, b in zip(devices, boxes)) + margin + width
    x_low = x_low if left is None else left
    x_high = x_high if right is None else right
    y1 = max(highs) + margin + width
    assert min(lows) - margin - width >= y0 - 1e-6
    ring(cell, x_low, y0, x_high, y1, kind, bottom)

    # merge implants and wells of neighbouring devices
    implant = "nsdm" if kind == "p" else "psdm"
    for layer in (implant, "nwell") if kind == "n" else (implant,):
        shapes = [(d.x + b[0][0], d.y + b[0][1], d.x + b[1][0], d.y + b[1][1])
                  for d, (master, _) in zip(devices, masters)
                  for b in [p.bounding_box() for p in master.polygons
                            if (p.layer, p.datatype) == LAYER[layer]]]
        if shapes:
            rect(cell, layer, min(s[0] for s in shapes), min(s[1] for s in shapes),
                 max(s[2] for s in shapes), max(s[3] for s in shapes))
    if kind == "n":
        rect(cell, "nwell", x_low - 0.18, y0 - 0.18, x_high + 0.18, y1 + 0.18)
    return devices, (x_low, y0, x_high, y1)


def trunk(cell, strips, y, x_from=None, x_to=None):
    """Join strips with a met2 line at height y."""
    xs = [center(s)[0] for s in strips]
    for x in xs:
        via1(cell, x, y)
    low = min(xs + ([x_from] if x_from is not None else [])) - 0.13
    high = max(xs + ([x_to] if x_to is not None else [])) + 0.13
    rect(cell, "met2", low, y - 0.13, high, y + 0.13)


def gate_line(cell, pads, x_from=None, x_to=None):
    low = min([p[0] for p in pads] + ([x_from - 0.16] if x_from is not None else []))
    high = max([p[2] for p in pads] + ([x_to + 0.16] if x_to is not None else []))
    rect(cell, "met1", low, pads[0][1], high, pads[0][3])
    return (pads[0][1] + pads[0][3]) / 2


def to_rail(cell, strips, y):
    for strip in strips:
        rect(cell, "met1", strip[0], y, strip[2], strip[1] + 0.1)


# draw the unit capacitor tile

UNIT = (UNIT_SIDE_UM, UNIT_SIDE_UM)
PITCH = round(UNIT_SIDE_UM + 3.14, 3)

# Size the plate margins, with extra met3 on the south side for via2
M3_SURROUND = 0.2
M3_SOUTH = 0.5

# Space the via4 spots of a top-plate strap along the unit
VIA4_X = (-3.2, -1.6, 0.0, 1.6, 3.2)


def unit_sizes(array):
    """Return the (w, l) of every instance of each capacitor, as gen_caps types them."""
    return {prefix: build_capacitor(prefix, units)[0] for prefix, units, _ in ARRAYS[array]}


def unit_cell(name, size, tracks):
    """One MIM unit centred on its capm: met3 plate, capm, via3 field and met4 plate."""
    cell = gdstk.Cell(name)
    hw, hl = size[0] / 2, size[1] / 2
    rect(cell, "capm", -hw, -hl, hw, hl)

    # Cover the whole bottom plate with the top plate, so that no strap above sees its edge.
    for layer in ("met3", "met4"):
        rect(cell, layer, -hw - M3_SURROUND, -hl - M3_SOUTH, hw + M3_SURROUND, hl + M3_SURROUND)

    # Keep via3 clear of the via4 spots, because Magic cannot stack a MIM contact.
    holes = [(VIA4_X[0] - 0.8, t - 0.8, VIA4_X[-1] + 0.8, t + 0.8) for t in tracks]
    n = int((2 * (hw - 0.33) - 0.2) / 0.4) + 1
    m = int((2 * (hl - 0.33) - 0.2) / 0.4) + 1
    for a in range(n):
        for b in range(m):
            x = -(n - 1) * 0.2 + a * 0.4
            y = -(m - 1) * 0.2 + b * 0.4
            if not any(h[0] < x + 0.1 and x - 0.1 < h[2] and h[1] < y + 0.1 and y - 0.1 < h[3] for h in holes):
                box(cell, "via3", x, y, 0.2, 0.2)
    return cell


# draw a capacitor array

# Size the pads, the mesh gaps and the straps
PAD = 2.0
MESH_GAP = 0.4
VIA2_GAP = 0.2
STRAP2_WIDTH = 0.8
STRAP5_WIDTH = 1.6
BUS_WIDTH = 2.0
CHANNEL_WIDTH = 0.4
SHIELD_WIDTH = 1.2


@dataclass
class ArrayPlan:
    """Placement map and straps of one capacitor array.

    The map is read north row first, columns west to east. A capital letter is a whole unit of
    its capacitor, the small letter its fractional unit and D a dummy, and a ring of dummies
    surrounds the map. Each capacitor's top plate lifts to met5 straps at its row offset, which
    run east over the ring to a met4 bus. Each bottom plate drops to met2 straps at its column
    offset, joined on a met1 bus under the south ring, and one strap runs on to a met3 pad. The
    channel capacitor instead leaves its unit on met3 down the gap east of its column.
    """
    name: str
    arrangement: list
    letters: dict
    top_track: dict
    bottom_track: dict
    bus_offset: dict
    pin_column: dict
    buses: dict
    bus_of: dict
    channel: str = ""

    def __post_init__(self):
        self.rows = len(self.arrangement)
        self.columns = len(self.arrangement[0].split())
        self.ring_i, self.ring_j = self.columns // 2 + 1, self.rows // 2 + 1
        self.ring_east = self.ring_i * PITCH + UNIT[0] / 2 + M3_SURROUND
        self.east_edge = self.ring_east + max(self.buses.values()) + BUS_WIDTH / 2 + 3.0
        self.pad_top = -self.ring_j * PITCH - UNIT[1] / 2 - 1.57
        self.pad_bottom = self.pad_top - PAD
        self.origin = (-self.ring_east, self.pad_bottom)

    def kind(self, i, j):
        if abs(i) == self.ring_i or abs(j) == self.ring_j:
            return "D"
        return self.arrangement[self.ring_j - 1 - j].split()[i + self.ring_i - 1]

    def prefix(self, kind):
        return self.letters.get(kind.upper())

    def sites(self):
        return [(i, j) for j in range(-self.ring_j, self.ring_j + 1)
                for i in range(-self.ring_i, self.ring_i + 1)]

    def site_of(self, prefix):
        return next(site for site in self.sites() if self.prefix(self.kind(*site)) == prefix)


def build_array(lib, plan):
    """Draw the array and return it with its pins, in its own coordinates."""
    sizes = unit_sizes(plan.name)
    half = UNIT[0] / 2
    full = unit_cell(f"{plan.name}_unit", UNIT, sorted(set(plan.top_track.values())))
    masters, size = {"D": full}, {"D": UNIT}
    for letter, prefix in plan.letters.items():
        masters[letter], size[letter] = full, UNIT
        small = letter.lower()
        if any(small in row.split() for row in plan.arrangement):
            size[small] = sizes[prefix][-1]
            masters[small] = unit_cell(f"{plan.name}_{prefix}_small", size[small], [plan.top_track[prefix]])
    lib.add(*dict.fromkeys(masters.values()))
    top = gdstk.Cell(plan.name)
    sites = set(plan.sites())

    # place the units
    for i, j in plan.sites():
        top.add(gdstk.Reference(masters[plan.kind(i, j)], (i * PITCH, j * PITCH)))

    # join the dummies: met3, met4 and a via3 column across every gap between two of them
    channel_x, channel_j = None, None
    if plan.channel:
        ci, channel_j = plan.site_of(plan.channel)
        channel_x = ci * PITCH + PITCH / 2
    for i, j in sites:
        if plan.kind(i, j) != "D":
            continue
        assert any(plan.kind(i + di, j + dj) == "D" for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1))
                   if (i + di, j + dj) in sites), f"dummy ({i}, {j}) has no dummy beside it"
        for di, dj in ((1, 0), (0, 1)):
            if (i + di, j + dj) not in sites or plan.kind(i + di, j + dj) != "D":
                continue
            x, y = i * PITCH, j * PITCH
            if di:
                gap = (x + half, y - 6.0, x + PITCH - half, y + 6.0)
                rect(top, "met4", gap[0] - 1.0, gap[1], gap[2] + 1.0, gap[3])
            else:
                gap = (x - 6.0, y + half, x + 6.0, y + PITCH - half)
                rect(top, "met4", gap[0], gap[1] - 1.0, gap[2], gap[3] + 1.0)
            if di and channel_x is not None and j < channel_j and x < channel_x < x + PITCH:
                continue  # leave the channel open on met3
            rect(top, "met3", *gap)
            cx, cy = (gap[0] + gap[2]) / 2, (gap[1] + gap[3]) / 2
            if di:
                via_array(top, "via3", cx - 0.1, gap[1] + 0.2, cx + 0.1, gap[3] - 0.2, 0.2, 0.4)
            else:
                via_array(top, "via3", gap[0] + 0.2, cy - 0.1, gap[2] - 0.2, cy + 0.1, 0.2, 0.4)

    # Fill every gap between top plates with an agnd met4 mesh, which hides the plate edges
    # and the met2 straps from the met5 straps above
    east, north = half + M3_SURROUND + MESH_GAP, half + M3_SOUTH + MESH_GAP
    outer_x = plan.ring_i * PITCH + half + M3_SURROUND
    outer_y = plan.ring_j * PITCH + half + M3_SURROUND
    for i in range(-plan.ring_i, plan.ring_i):
        rect(top, "met4", i * PITCH + east, -outer_y - M3_SOUTH + M3_SURROUND, (i + 1) * PITCH - east, outer_y)
    for j in range(-plan.ring_j, plan.ring_j):
        rect(top, "met4", -outer_x, j * PITCH + east, outer_x, (j + 1) * PITCH - north)

    # Keep every strap crossing over a small unit inside its plates, because the mesh does not
    # reach into its site.
    reach_x = max(abs(offset) for offset in plan.bottom_track.values()) + STRAP2_WIDTH / 2
    reach_y = max(abs(offset) for offset in plan.top_track.values()) + STRAP5_WIDTH / 2
    for kind, (width, length) in size.items():
        assert width / 2 + M3_SURROUND >= reach_x and length / 2 >= reach_y, f"straps stick out of {kind}"

    # drop the bottom plates to met2 straps
    straps = {}
    for i, j in plan.sites():
        prefix = plan.prefix(plan.kind(i, j))
        if prefix not in plan.bottom_track:
            continue
        x = i * PITCH + plan.bottom_track[prefix]
        y = j * PITCH - size[plan.kind(i, j)][1] / 2 - VIA2_GAP - 0.1
        via_array(top, "via2", x - 0.3, y - 0.1, x + 0.3, y + 0.1, 0.2, 0.4)
        straps.setdefault((prefix, i), []).append(y)

    # run the straps south to the met1 buses, and one of each capacitor on to its pad
    pins = {}
    bus_ends = {}
    for (prefix, i), ys in straps.items():
        x = i * PITCH + plan.bottom_track[prefix]
        bus_y = -plan.ring_j * PITCH + plan.bus_offset[prefix]
        pinned = plan.pin_column[prefix] == i
        low = plan.pad_bottom + 0.3 if pinned else bus_y - 0.5
        rect(top, "met2", x - STRAP2_WIDTH / 2, low, x + STRAP2_WIDTH / 2, max(ys) + 0.2)
        via_array(top, "via1", x - 0.3, bus_y - 0.4, x + 0.3, bus_y + 0.4, 0.15, 0.32)
        bus_ends.setdefault(prefix, []).append(x)
        if pinned:
            rect(top, "met3", x - PAD / 2, plan.pad_bottom, x + PAD / 2, plan.pad_top)
            via_array(top, "via2", x - 0.3, plan.pad_bottom + 0.5, x + 0.3, plan.pad_top - 0.5, 0.2, 0.4)
            pins[f"{prefix}_bottom"] = ("met2", x, plan.pad_bottom + PAD / 2)
    for prefix, xs in bus_ends.items():
        bus_y = -plan.ring_j * PITCH + plan.bus_offset[prefix]
        rect(top, "met1", min(xs) - 0.5, bus_y - 0.5, max(xs) + 0.5, bus_y + 0.5)

    # take the channel capacitor's bottom plate out on met3 down the gap, under an agnd met4 shield
    if plan.channel:
        ci, cj = plan.site_of(plan.channel)
        south = cj * PITCH - UNIT[1] / 2 - M3_SOUTH
        rect(top, "met3", ci * PITCH + half, south, channel_x + CHANNEL_WIDTH / 2, south + 0.8)
        rect(top, "met3", channel_x - CHANNEL_WIDTH / 2, plan.pad_top, channel_x + CHANNEL_WIDTH / 2, south + 0.8)
        rect(top, "met3", channel_x - PAD / 2, plan.pad_bottom, channel_x + PAD / 2, plan.pad_top)
        rect(top, "met4", channel_x - SHIELD_WIDTH / 2, -plan.ring_j * PITCH,
             channel_x + SHIELD_WIDTH / 2, south + 1.0)
        pins[f"{plan.channel}_bottom"] = ("met3", channel_x, plan.pad_bottom + PAD / 2)

    # lift the top plates to met5 straps that run east over the ring, each onto its bus
    reach = {}
    for i, j in plan.sites():
        prefix = plan.prefix(plan.kind(i, j))
        if prefix is None:
            continue
        y = j * PITCH + plan.top_track[prefix]
        for dx in VIA4_X:
            box(top, "via4", i * PITCH + dx, y, 0.8, 0.8)
        reach[(prefix, j)] = min(reach.get((prefix, j), i), i)
    bus_x = {bus: plan.ring_east + offset for bus, offset in plan.buses.items()}
    bus_rows = {}
    for (prefix, j), i in reach.items():
        y = j * PITCH + plan.top_track[prefix]
        rect(top, "met5", i * PITCH + VIA4_X[0] - 0.8, y - STRAP5_WIDTH / 2, plan.east_edge, y + STRAP5_WIDTH / 2)
        box(top, "via4", bus_x[plan.bus_of[prefix]], y, 0.8, 0.8)
        bus_rows.setdefault(plan.bus_of[prefix], []).append(y)

    # join the rows on the met4 buses, whose south ends are the pins
    for bus, ys in bus_rows.items():
        x = bus_x[bus]
        rect(top, "met4", x - BUS_WIDTH / 2, min(ys) - 1.0, x + BUS_WIDTH / 2, max(ys) + 1.0)
        pins[f"{bus}_top"] = ("met4", x, min(ys))
    pins["agnd"] = ("met4", plan.ring_i * PITCH, -plan.ring_j * PITCH - 6.0)

    # move the origin to the lower left corner
    shift(top, -plan.origin[0], -plan.origin[1])
    lib.add(top)
    pins = {name: (layer, round(x - plan.origin[0], 3), round(y - plan.origin[1], 3))
            for name, (layer, x, y) in pins.items()}
    return top, pins


# assemble an integrator

CLOCK_TRACKS = ["p1", "p1b", "p2", "p2b", "p1e", "p1eb", "p2e", "p2eb", "rs", "rsb"]
TRACK_PITCH = 1.6
TRACK_WIDTH = 0.6
TRACK_END = 0.5
OTA_GAP = 3.0
PORT_GAP = 6.0


@dataclass
class IntegratorPlan:
    """Channel and switch row of one integrator.

    The channel tracks run under the array, north first, the switch row lies under them and the
    clock tracks under the switch row. Each switch is (a, b, on, onb), west to east. The nets of
    joins are the top-plate nets, each fed from its array bus, and none of them may cross or run
    beside a net of noisy. The tracks of inputs run west to the port column.
    """
    name: str
    tracks: list
    switches: list
    switch_x: float
    pads: dict
    joins: dict
    ota: dict
    ports: tuple
    noisy: tuple
    inputs: tuple = ()


def lower(cell, layer, x, y):
    """Drop from a pin on met2, met3 or met4 down to met2 at one point."""
    if layer == "met4":
        via3(cell, x, y)
    if layer in ("met3", "met4"):
        via2(cell, x, y)


def check_channel(plan, track_y, extent, risers, tunnel):
    """Fail where a top-plate net crosses or runs beside a noisy one in the channel."""
    quiet, noisy = set(plan.joins), set(plan.noisy) | set(CLOCK_TRACKS)

    def clash(one, other):
        return {one, other} & quiet and {one, other} & noisy

    for net, x, low, high in risers:
        for other, y in track_y.items():
            x0, x1 = extent[other]
            shielded = tunnel and other == tunnel[0] and tunnel[1] < x < tunnel[2]
            beside = x0 - 0.2 < x < x1 + 0.2
            if other != net and low < y < high and beside and not shielded and clash(net, other):
                raise ValueError(f"{plan.name}: {net} crosses {other} at x = {x:.2f}")
    for one, other in zip(plan.tracks, plan.tracks[1:]):
        if clash(one, other) and extent[one][0] < extent[other][1] and extent[other][0] < extent[one][1]:
            raise ValueError(f"{plan.name}: {one} runs beside {other}")


def build_integrator(lib, plan, array, array_pins, ota, tgate):
    top = gdstk.Cell(plan.name)
    lib.add(top)
    top.add(gdstk.Reference(array))
    pins = {name: (x, y) for name, (_, x, y) in array_pins.items()}
    array_east = array.bounding_box()[1][0]

    # place the OTA east of the array, pins to the channel and its output west of its inverting input
    ota_x = array_east + OTA_GAP
    own = PINS[ota.name]
    ota_pins = place_south(top, ota, ota_x, 0.0, turn=own["out"][1] > own["inn"][1])
    ota_east = ota_x + BBOX[ota.name][2]

    # lay out the channel tracks and the switch row under them
    track_y = {net: -2.2 - TRACK_PITCH * k for k, net in enumerate(plan.tracks)}
    row_top = track_y[plan.tracks[-1]] - 1.6
    gate = PINS[tgate.name]
    tile_width, tile_height = BBOX[tgate.name][2], BBOX[tgate.name][3]
    row_bottom = row_top - tile_height
    clock_y = {net: row_bottom - TRACK_PITCH * (k + 1) for k, net in enumerate(CLOCK_TRACKS)}
    reach = {net: [] for net in list(track_y) + CLOCK_TRACKS}
    risers = []

    def rise(net, x, y_from, y_to):
        drop(top, x, y_from, y_to)
        reach[net].append(x)
        risers.append((net, x, min(y_from, y_to), max(y_from, y_to)))

    # place the switches and raise their pins to the tracks
    xs = place_tgates(top, tgate, plan.switch_x, row_bottom, len(plan.switches))
    for x, (a, b, on, onb) in zip(xs, plan.switches):
        for pin, net in (("a", a), ("b", b)):
            rise(net, x + gate[pin][1], row_top, track_y[net])
        for pin, net in (("on", on), ("onb", onb)):
            rise(net, x + gate[pin][1], row_bottom + 0.2, clock_y[net])
    row_east = plan.switch_x + len(plan.switches) * tile_width

    # bring the array's bottom plates down from their pads, or label the pad as a port
    # A strap pad sits on its met2 strap already, the channel pad is met3 alone.
    for pad, net in plan.pads.items():
        layer, x, y = array_pins[pad]
        if net not in track_y:
            port(top, net, "met3", x, y)
            continue
        if layer != "met2":
            via2(top, x, y - 0.5)
        rise(net, x, y - 0.5, track_y[net])

    # bring the top-plate buses down east of the array on met4
    for net, bus in plan.joins.items():
        x, end = pins[f"{bus}_top"]
        rect(top, "met4", x - BUS_WIDTH / 2, track_y[net] - 0.3, x + BUS_WIDTH / 2, end)
        via3_at(top, x, track_y[net])
        reach[net] += [x - 0.6, x + 0.6]
        risers.append((net, x, track_y[net], end))

    # join agnd to the dummy ring
    ring_x, ring_y = pins["agnd"]
    rect(top, "met4", ring_x - 0.6, track_y["agnd"] - 0.3, ring_x + 0.6, ring_y)
    via3_at(top, ring_x, track_y["agnd"])
    reach["agnd"] += [ring_x - 0.6, ring_x + 0.6]
    risers.append(("agnd", ring_x, track_y["agnd"], ring_y))

    # drop the OTA pins to their tracks
    for pin, net in plan.ota.items():
        layer, x, y = ota_pins[pin]
        lower(top, layer, x, y + 0.1)
        rise(net, x, y + 0.1, track_y[net])

    # Run the north track under the buses on met2 beneath an agnd met3 cover, because the
    # top-plate buses cross it there.
    port_x = plan.switch_x - PORT_GAP
    for net in list(plan.inputs) + CLOCK_TRACKS:
        reach[net].append(port_x)
    north = plan.tracks[0]
    west = ring_x - 1.4
    east = max(pins[f"{bus}_top"][0] for bus in plan.joins.values()) + BUS_WIDTH / 2 + 0.6
    tunnel = None
    if north in plan.noisy and min(reach[north]) < west and max(reach[north]) > east:
        assert not any(west - 1.0 < x < east + 1.0 for x in reach[north]), f"{north} has a pin under the buses"
        tunnel = (north, west, east)
        y = track_y[north]
        via2(top, west, y)
        via2(top, east, y)
        rect(top, "met2", west, y - 0.2, east, y + 0.2)
        rect(top, "met3", west + 0.6, y - 0.6, east - 0.6, y + 0.6)
        via3_at(top, ring_x, y)

    # draw the tracks, the ports at their west ends
    extent = {}
    for net, y in list(track_y.items()) + list(clock_y.items()):
        low, high = min(reach[net]) - TRACK_END, max(reach[net]) + TRACK_END
        extent[net] = (low, high)
        if tunnel and net == north:
            rect(top, "met3", low, y - TRACK_WIDTH / 2, west + 0.25, y + TRACK_WIDTH / 2)
            rect(top, "met3", east - 0.25, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        else:
            rect(top, "met3", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        if net in CLOCK_TRACKS or net in plan.ports:
            port(top, net, "met3", min(reach[net]), y)
    check_channel(plan, track_y, extent, risers, tunnel)
    for name in ("vbn", "vbnc"):
        layer, x, y = ota_pins[name]
        port(top, name, layer, x, y + 0.1)

    # Join the OTA's supply rails to the switch rails east of the tile, where no track reaches.
    # Each OTA rail runs the width of the tile on met1 through its pin.
    rails = {"vss": row_bottom + gate["vss"][2], "vdd": row_bottom + gate["vdd"][2]}
    for k, name in enumerate(("vdd", "vss")):
        _, x, y = ota_pins[name]
        riser = ota_east + 1.0 + 1.2 * k
        rect(top, "met1", x, y - 0.25, riser + 0.3, y + 0.25)
        rect(top, "met1", row_east - 0.5, rails[name] - 0.24, riser + 0.3, rails[name] + 0.24)
        rect(top, "met2", riser - 0.25, min(y, rails[name]), riser + 0.25, max(y, rails[name]))
        via1(top, riser, y, horizontal=True)
        via1(top, riser, rails[name], horizontal=True)
        port(top, name, "met1", row_east + 1.0, rails[name])

    strip_labels(lib, plan.name)
    return top


def write_layout(plan, array_plan, build_ota, ota_devices):
    """Draw the devices, build the integrator and write it to the path given, or to build/gds."""
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", f"{plan.name}.gds")
    folder = os.path.join("build", "magic", plan.name)
    make_devices(folder, {**DEVICES, **ota_devices})
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    tgate = build_tgate(lib, folder)
    ota = build_ota(lib, folder)
    array, pins = build_array(lib, array_plan)
    top = build_integrator(lib, plan, array, pins, ota, tgate)
    os.makedirs(os.path.dirname(target), exist_ok=True)
    lib.write_gds(target)
    (x0, y0), (x1, y1) = top.bounding_box()
    width, height = x1 - x0, y1 - y0
    print(f"wrote {target}: {plan.name} {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    return 0
