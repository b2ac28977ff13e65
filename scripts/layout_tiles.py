# Shared layout tiles

import math
import os
import subprocess
import tempfile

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
TGATE_DEVICES = {
    "tgate_n": ("nfet_01v8_lvt", "w 2 l 0.15 nf 1 guard 0 topc 0"),
    "tgate_p": ("pfet_01v8_lvt", "w 4 l 0.35 nf 1 guard 0 botc 0"),
}
OTA_DEVICES = {
    "ota_in_top": ("nfet_01v8", "w 4 l 2 nf 2 guard 0 botc 0"),
    "ota_in_bottom": ("nfet_01v8", "w 4 l 2 nf 2 guard 0 topc 0"),
    "ota_tail": ("nfet_01v8", "w 1 l 2 nf 3 guard 0 botc 0"),
    "ota_sink": ("nfet_01v8", "w 1 l 2 nf 8 guard 0 botc 0"),
    "ota_load": ("pfet_01v8", "w 2.75 l 1 nf 1 guard 0 botc 0"),
    "ota_driver": ("pfet_01v8", "w 5.9 l 1 nf 5 guard 0 botc 0"),
    "ota_rz": ("res_high_po_0p69", "l 24.6 guard 1"),
    "ota_cc": ("cap_mim_m3_1", "w 29.5 l 29.5 nx 2 ny 2"),
}
DEVICES = {**TGATE_DEVICES, **OTA_DEVICES}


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


def place_turned(parent, cell, x, y):
    """Place a tile turned by half a turn with its box's lower left corner at (x, y), and return its pins there."""
    width, height = BBOX[cell.name][2], BBOX[cell.name][3]
    parent.add(gdstk.Reference(cell, (x + width, y + height), rotation=math.pi))
    return {name: (layer, round(x + width - px, 3), round(y + height - py, 3))
            for name, (layer, px, py) in PINS[cell.name].items()}


def strip_labels(lib, keep):
    for cell in lib.cells:
        if cell.name != keep:
            cell.remove(*cell.labels)


def finish(lib, cell, pins):
    """Move the cell's lower left corner to the origin and record its pins and box."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.translate(-x0, -y0)
    for item in cell.labels + cell.references:
        item.origin = (item.origin[0] - x0, item.origin[1] - y0)
    PINS[cell.name] = {name: (layer, round(x - x0, 3), round(y - y0, 3))
                       for name, (layer, x, y) in pins.items()}
    BBOX[cell.name] = (0.0, 0.0, round(x1 - x0, 3), round(y1 - y0, 3))
    lib.add(cell)
    return cell


# draw the transmission gate tile

TGATE_PITCH = 2.6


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
    rect(cell, "met1", 0, 0, width, 0.48)
    rect(cell, "psdm", 0, 0, width, 0.48)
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



# draw the two-stage OTA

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


def build_ota(lib, folder):
    cell = gdstk.Cell("sbq_ota")
    pins = {}
    master = {name: load(lib, folder, name) for name in OTA_DEVICES}

    # place the Miller capacitor, four units joined by met4 bars
    # Magic's generator stops at 30 um a side, so CC is four parallel 29.5 um units.
    cell.add(gdstk.Reference(master["ota_cc"], (0, 0)))
    for x0, x1 in ((-17.27, -16.75), (15.29, 15.81)):
        rect(cell, "met4", x0, 31.0, x1, 31.5)
    rect(cell, "met4", -22.0, 31.5, 15.81, 32.3)
    for x0, x1 in ((-1.12, -0.6), (31.44, 31.96)):
        rect(cell, "met4", x0, -31.5, x1, -31.0)
    rect(cell, "met4", -1.12, -32.3, 31.96, -31.5)

    # place the nulling resistor across the capacitor top, zero end left
    rz_x, rz_y = -8.3, 33.92
    cell.add(gdstk.Reference(master["ota_rz"], (rz_x, rz_y), rotation=1.5707963267948966))
    zero_x, first_x = rz_x - 13.3, rz_x + 13.3
    stack(cell, zero_x, rz_y, top="met4")
    rect(cell, "met4", zero_x - 0.19, 31.5, zero_x + 0.19, rz_y)
    via1(cell, first_x, rz_y)

    # place the pmos row: mirror loads in ABBA, then the second stage
    loads = [(master["ota_load"], x) for x in (-3.6, -1.2, 1.2, 3.6)]
    p_row, p_box = row(cell, loads + [(master["ota_driver"], 9.0)], rz_y + 1.12 + 0.6, "n")
    m3a, m4a, m4b, m3b, m6 = p_row
    y_p = m3a.diff[0]
    to_rail(cell, [m3a.strips[1], m4a.strips[1], m4b.strips[0], m3b.strips[0]] + m6.source(),
            p_box[1])
    label(cell, pins, "vdd", "met1", p_box[0] + 0.145, (p_box[1] + p_box[3]) / 2)

    # wire mirror, first and out in the pmos row
    mirror_y = gate_line(cell, m3a.pads + m4a.pads + m4b.pads + m3b.pads)
    trunk(cell, [m4a.strips[0], m4b.strips[1]], y_p + 1.9, x_from=0.0)
    rect(cell, "met2", -0.13, y_p + 1.9, 0.13, mirror_y)
    via1(cell, 0.0, mirror_y, horizontal=True)
    driver_y = gate_line(cell, m6.pads, x_from=first_x)
    trunk(cell, [m3a.strips[0], m3b.strips[1]], y_p + 0.9, x_to=first_x)
    rect(cell, "met2", first_x - 0.13, rz_y, first_x + 0.13, driver_y)
    via1(cell, first_x, driver_y, horizontal=True)
    out_x = 13.9
    trunk(cell, m6.drain(), y_p + 2.0, x_to=out_x)

    # place the nmos row: input pair in ABBA, then the tail
    inputs = [(master["ota_in_top"], -8.4), (master["ota_in_bottom"], -2.8),
              (master["ota_in_bottom"], 2.8), (master["ota_in_top"], 8.4),
              (master["ota_tail"], 15.5)]
    n_left, n_right = -21.0, 21.0
    n_row, n_box = row(cell, inputs, p_box[3] + 0.6, "p", n_left, n_right)
    m1a, m2a, m2b, m1b, m5 = n_row
    y_n = m1a.diff[0]
    to_rail(cell, m5.drain(), n_box[1])
    inp_y = gate_line(cell, m1a.pads + m1b.pads)
    inn_y = gate_line(cell, m2a.pads + m2b.pads)
    vbn_y = gate_line(cell, m5.pads)
    trunk(cell, m1a.source() + m2a.source() + m2b.source() + m1b.source() + m5.source(),
          y_n + 0.7)
    trunk(cell, [m1a.strips[1], m1b.strips[1]], y_n + 1.7, x_to=first_x)
    trunk(cell, [m2a.strips[1], m2b.strips[1]], y_n + 2.7)

    # join first and mirror between the rows on met3
    for x, low, high in ((first_x, y_p + 0.9, y_n + 1.7), (0.0, y_p + 1.9, y_n + 2.7)):
        via2(cell, x, low)
        via2(cell, x, high)
        rect(cell, "met3", x - 0.185, low, x + 0.185, high)

    # place the sink and its cascode, sharing the nmos ring
    sinks = [(master["ota_sink"], -10.5), (master["ota_sink"], 10.5)]
    s_row, s_box = row(cell, sinks, n_box[3] - 0.29, "p", n_left, n_right, bottom=False)
    m7, m8 = s_row
    y_s = m7.diff[0]
    to_rail(cell, m7.source(), s_box[1])
    vbn_top_y = gate_line(cell, m7.pads)
    vbnc_y = gate_line(cell, m8.pads)
    trunk(cell, m7.drain() + m8.source(), y_s + 0.22)
    trunk(cell, m8.drain(), y_s + 0.78, x_to=out_x)

    # bring the signals out at the top edge on met3
    top = s_box[3] + 1.0
    inp_x, inn_x, vbn_x, vbnc_x = -9.55, -4.0, 17.0, 18.8
    via1(cell, -10.0, vbn_top_y, horizontal=True)
    rect(cell, "met2", -10.0, vbn_top_y - 0.13, vbn_x, vbn_top_y + 0.13)
    via2(cell, vbn_x, vbn_top_y)
    for name, x, y in (("inp", inp_x, inp_y), ("inn", inn_x, inn_y), ("vbn", vbn_x, vbn_y),
                       ("vbnc", vbnc_x, vbnc_y), ("out", out_x, y_s + 0.78)):
        if name == "out":
            via2(cell, x, y)
        else:
            stack(cell, x, y)
        rect(cell, "met3", x - 0.185, y, x + 0.185, top)
        label(cell, pins, name, "met3", x, top - 0.2)

    # drop out to the capacitor bottom plate
    via2(cell, out_x, y_p + 2.0)
    rect(cell, "met3", out_x - 0.185, 30.0, out_x + 0.185, y_s + 0.78)

    # The integrators take vss from the ring beside the signal pins, and vdd out on met4 to the
    # west edge, so keep met4 clear of the row between the vdd pin and that edge.
    label(cell, pins, "vss", "met1", (inn_x + out_x) / 2, s_box[3] - 0.145)

    return finish(lib, cell, pins)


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

