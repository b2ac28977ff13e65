# sbq_int2 layout

import math
import os
import subprocess
import sys
import tempfile

import gdstk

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
    "ota_in_top": ("nfet_01v8", "w 4 l 2 nf 2 guard 0 botc 0"),
    "ota_in_bottom": ("nfet_01v8", "w 4 l 2 nf 2 guard 0 topc 0"),
    "ota_tail": ("nfet_01v8", "w 1 l 2 nf 3 guard 0 botc 0"),
    "ota_sink": ("nfet_01v8", "w 1 l 2 nf 8 guard 0 botc 0"),
    "ota_load": ("pfet_01v8", "w 2.75 l 1 nf 1 guard 0 botc 0"),
    "ota_driver": ("pfet_01v8", "w 5.9 l 1 nf 5 guard 0 botc 0"),
    "ota_rz": ("res_high_po_0p69", "l 24.6 guard 1"),
    "ota_cc": ("cap_mim_m3_1", "w 29.5 l 29.5 nx 2 ny 2"),
}


def make_devices(folder):
    """Draw every device with Magic's generators into folder/NAME.gds."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    lines = []
    for name, (kind, params) in DEVICES.items():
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
        print(f"drawing {len(DEVICES)} devices with Magic")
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
        first = (start + stop) / 2 - (count - 1) * pitch / 2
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


DEVICE_FOLDER = os.path.join("build", "magic")
PINS = {}
BBOX = {}


def load(lib, folder, name):
    cell = gdstk.read_gds(os.path.join(folder, f"{name}.gds")).cells[0]
    cell.name = f"sbq_{name}"
    lib.add(cell)
    return cell


# draw the transmission gate tile

TGATE_PITCH = 2.6


def build_tgate(lib, folder=DEVICE_FOLDER):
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


def stack(cell, x, y, top="met3"):
    """Drop vias from met1 up to met3 or met4 at one point."""
    via1(cell, x, y, horizontal=True)
    via2(cell, x, y)
    if top == "met4":
        via3(cell, x, y)


def build_ota(lib, folder=DEVICE_FOLDER):
    cell = gdstk.Cell("sbq_ota")
    pins = {}
    master = {name: load(lib, folder, name) for name in DEVICES if name.startswith("ota_")}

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
    label(cell, pins, "vss", "met1", n_left + 0.145, (n_box[1] + n_box[3]) / 2)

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
    vbn_x, vbnc_x = 17.0, 18.8
    via1(cell, -10.0, vbn_top_y, horizontal=True)
    rect(cell, "met2", -10.0, vbn_top_y - 0.13, vbn_x, vbn_top_y + 0.13)
    via2(cell, vbn_x, vbn_top_y)
    for name, x, y in (("inp", -9.55, inp_y), ("inn", -4.0, inn_y), ("vbn", vbn_x, vbn_y),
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

    return finish(lib, cell, pins)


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


# draw the capacitor array

UNIT = (15.66, 15.66)
SMALL = (11.69, 12.20)
PITCH = 18.8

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
VIA4_X = (-3.2, -1.6, 0.0, 1.6, 3.2)

# Size the plate margins, with extra met3 on the south side for via2
M3_SURROUND = 0.2
M3_SOUTH = 0.5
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


def via_array(cell, layer, x0, y0, x1, y1, size, pitch):
    """Fill a box with as many vias as fit, centred."""
    nx, ny = int((x1 - x0 - size) / pitch + 1e-9) + 1, int((y1 - y0 - size) / pitch + 1e-9) + 1
    sx = (x0 + x1) / 2 - ((nx - 1) * pitch) / 2
    sy = (y0 + y1) / 2 - ((ny - 1) * pitch) / 2
    for a in range(nx):
        for b in range(ny):
            box(cell, layer, sx + a * pitch, sy + b * pitch, size, size)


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


def via3_at(cell, x, y):
    via_array(cell, "via3", x - 0.6, y - 0.1, x + 0.6, y + 0.1, 0.2, 0.4)


def drop(cell, x, y_from, y_to):
    """Run a met2 riser from a pin down or up to a met3 track."""
    rect(cell, "met2", x - 0.15, min(y_from, y_to), x + 0.15, max(y_from, y_to))
    via2(cell, x, y_to)


def port(cell, name, layer, x, y):
    box(cell, layer, x, y, 0.6, 0.6)
    cell.add(gdstk.Label(name, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def strip_labels(lib, keep):
    for cell in lib.cells:
        if cell.name != keep:
            cell.remove(*cell.labels)


def build_int2(lib):
    tgate = build_tgate(lib)
    ota = build_ota(lib)
    array = build_array(lib)
    top = gdstk.Cell("sbq_int2")
    lib.add(top)
    pins = {name: (x, y) for name, (layer, x, y) in ARRAY_PINS.items()}
    (_, _), (array_east, _) = array.bounding_box()
    top.add(gdstk.Reference(array))

    # place OTA2 east of the array, turned so that its pins face the channel
    ota_width, ota_height = BBOX["sbq_ota"][2], BBOX["sbq_ota"][3]
    ota_x = array_east + OTA_GAP
    top.add(gdstk.Reference(ota, (ota_x + ota_width, ota_height), rotation=math.pi))
    for name, (layer, x, y) in PINS["sbq_ota"].items():
        pins["ota_" + name] = (ota_x + ota_width - x, ota_height - y)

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
        via2(top, x, 0.3)
        drop(top, x, 0.3, track_y[net])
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
        port(top, name, "met3", x, 0.3)

    # join vss from the switch rails to the OTA's substrate ring
    vss_x = ota_x + 25.0
    rect(top, "met1", row_east - 0.5, row_bottom, vss_x + 0.3, row_bottom + 0.48)
    rect(top, "met2", vss_x - 0.25, row_bottom, vss_x + 0.25, 1.3)
    via1(top, vss_x, row_bottom + 0.24, horizontal=True)
    via1(top, vss_x, 1.145, horizontal=True)
    port(top, "vss", "met1", row_east + 1.0, row_bottom + 0.24)

    # join vdd from the switch rails to the OTA's well ring over met4
    vdd_ring_x, vdd_y = ota_x + ota_width - 26.88 - 0.145, 14.5
    rail_y = row_bottom + gate["vdd"][2]
    stack(top, vdd_ring_x, vdd_y, top="met4")
    east = ota_x + ota_width + 2.0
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
