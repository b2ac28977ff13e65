# sbq_clkgen layout

import math
import os
import sys
from dataclasses import dataclass

import gdstk

from layout_tiles import (CLOCK_TRACKS, extent, label, load, make_devices, rect, row, shift,
                          strip_labels, to_rail, via1, via3)

FOLDER = os.path.join("build", "magic", "sbq_clkgen")

# Gate contacts face the gap between the rows, on top of the nfets and under the pfets.
DEVICES = {
    "clkgen_n042": ("nfet_01v8", "w 0.42 l 0.15 nf 1 guard 0 botc 0"),
    "clkgen_n084": ("nfet_01v8", "w 0.84 l 0.15 nf 1 guard 0 botc 0"),
    "clkgen_n100": ("nfet_01v8", "w 1 l 0.15 nf 1 guard 0 botc 0"),
    "clkgen_n042_long": ("nfet_01v8", "w 0.42 l 4 nf 1 guard 0 botc 0"),
    "clkgen_p042": ("pfet_01v8", "w 0.42 l 0.15 nf 1 guard 0 topc 0"),
    "clkgen_p084": ("pfet_01v8", "w 0.84 l 0.15 nf 1 guard 0 topc 0"),
    "clkgen_p126": ("pfet_01v8", "w 1.26 l 0.15 nf 1 guard 0 topc 0"),
    "clkgen_p250": ("pfet_01v8", "w 2.5 l 0.15 nf 1 guard 0 topc 0"),
    "clkgen_p042_long": ("pfet_01v8", "w 0.42 l 2 nf 1 guard 0 topc 0"),
}

# Space the columns, the rings and the two stripes
COLUMN_GAP = 0.3
RING_MARGIN = 0.4
RING_GAP = 0.6
GATE_SLOT = 0.72

# Lay the met3 tracks on one grid with the port lines, which take every other line from rsb up.
# The port lines follow the integrators' clock tracks, so the channel's bus runs straight.
PORTS = CLOCK_TRACKS
PORT_PITCH = 1.6
PORT_WIDTH = 0.6
RSB_Y = 2.2
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.34
TRACK_SPACE = 0.35
RISER_WIDTH = 0.28
INPUTS = ("clk", "rst", "pd")


@dataclass
class Column:
    """One nfet under one pfet, with gate nets (n, p) and strip nets (n west, n east, p west, p east).

    The gate riser sits west of the nfet (side -1), east of it (side 1) or shift um east of its
    centre (side 0). A strip net of None joins the facing strip of the next column on met1, in
    the row that bridge names. The pfet sits shift um east of the nfet.
    """
    n: str
    p: str
    gates: tuple
    strips: tuple
    side: int = -1
    bridge: str = ""
    shift: float = 0.0


# describe the gates as columns

def inverter(a, y, n="n042", p="p084"):
    return [Column(n, p, (a, a), ("vss", y, "vdd", y))]


def long_inverter(a, y):
    # Shift the pfet so that both drains meet on one riser, and take the gate between the strips.
    return [Column("n042_long", "p042_long", (a, a), ("vss", y, "vdd", y), side=0, shift=1.0)]


def nand(a, b, y):
    return [Column("n084", "p084", (a, a), (y, None, y, "vdd"), side=1, bridge="n"),
            Column("n084", "p084", (b, b), (None, "vss", y, "vdd"), side=1)]


def nor(a, b, y):
    return [Column("n042", "p126", (a, a), (y, "vss", "vdd", None), side=1, bridge="p"),
            Column("n042", "p126", (b, b), ("vss", y, None, y), side=1)]


def drive(name, a, y, yb):
    inb, inp = f"{name}.inb", f"{name}.inp"
    return (inverter(a, inb)
            + [Column("n042", "p042", ("vdd", "vss"), (a, inp, a, inp))]
            + inverter(inb, y, "n100", "p250") + inverter(inp, yb, "n100", "p250"))


def delay(name, a, y):
    slow1, slow2, sharp = f"{name}.slow1", f"{name}.slow2", f"{name}.sharp"
    return (long_inverter(a, slow1) + long_inverter(slow1, slow2)
            + inverter(slow2, sharp) + inverter(sharp, y))


# The south stripe holds the clock logic, the phase 2 delays, the p2e and reset drivers,
# the north stripe the reset buffer, the phase 1 delays and the other drivers.
SOUTH = (inverter("pd", "pdn") + nand("clk", "pdn", "clkn") + inverter("clkn", "clkp")
         + nor("clkn", "fb2", "req1") + nor("clkp", "fb1", "req2")
         + delay("early2", "req2", "late2") + drive("drive2e", "req2", "p2e", "p2eb")
         + delay("gap2a", "p2", "gap2") + delay("gap2b", "gap2", "fb2")
         + drive("drivers", "rstp", "rs", "rsb"))
NORTH = (inverter("rst", "rstn") + inverter("rstn", "rstp")
         + delay("gap1a", "p1", "gap1") + delay("gap1b", "gap1", "fb1") + delay("early1", "req1", "late1")
         + drive("drive1e", "req1", "p1e", "p1eb") + drive("drive2", "late2", "p2", "p2b")
         + drive("drive1", "late1", "p1", "p1b"))


# place the columns

def slots(column):
    """Return the x of every gate riser of a column, from the nfet's centre."""
    n_gate, p_gate = column.gates
    if n_gate == p_gate:
        return [column.shift if column.side == 0 else column.side * GATE_SLOT]
    return [-GATE_SLOT, GATE_SLOT]


def place(columns, master):
    """Return the nfet centre of each column, packed west to east from x = 0."""
    centres, edge = [], None
    for column in columns:
        n_box, p_box = extent(master[column.n]), extent(master[column.p])
        low = min([n_box[0], p_box[0] + column.shift] + [x - 0.16 for x in slots(column)])
        high = max([n_box[2], p_box[2] + column.shift] + [x + 0.16 for x in slots(column)])
        centre = -low if edge is None else edge + COLUMN_GAP - low
        centres.append(centre)
        edge = centre + high
    return centres, edge


# wire a stripe

class Stripe:
    """Two rows in tap rings, nfets south and pfets north, and the risers of their nets."""

    def __init__(self, cell, columns, master, centres, y0, left, right):
        self.columns, self.centres = columns, centres
        self.nfets, self.n_ring = row(cell, [(master[c.n], x) for c, x in zip(columns, centres)],
                                      y0, "p", left, right)
        self.pfets, self.p_ring = row(cell, [(master[c.p], x + c.shift) for c, x in zip(columns, centres)],
                                      self.n_ring[3] + RING_GAP, "n", left, right)
        self.risers, self.lines, self.span, self.tracks, self.ports = {}, [], {}, {}, {}

    def pin(self, net, x, y):
        self.risers.setdefault(net, {}).setdefault(round(x, 3), []).append(y)

    def wire(self, cell):
        n_rail, p_rail = self.n_ring[1], self.p_ring[3]
        n_top, p_bottom = self.n_ring[3] - 0.145, self.p_ring[1] + 0.145
        for k, (column, x, nfet, pfet) in enumerate(zip(self.columns, self.centres, self.nfets, self.pfets)):

            # take the strips to the rails, a riser or the next column
            for net, strip in zip(column.strips, nfet.strips + pfet.strips):
                if net in ("vss", "vdd"):
                    to_rail(cell, [strip], n_rail if net == "vss" else p_rail)
                elif net is not None:
                    sx, sy = (strip[0] + strip[2]) / 2, (strip[1] + strip[3]) / 2
                    via1(cell, sx, sy)
                    self.pin(net, sx, sy)
            if column.bridge:
                device, after = ((nfet, self.nfets[k + 1]) if column.bridge == "n"
                                 else (pfet, self.pfets[k + 1]))
                low, high = device.diff
                y = (low, low + 0.26) if column.bridge == "n" else (high - 0.26, high)
                rect(cell, "met1", device.strips[1][0], y[0], after.strips[0][2], y[1])

            # bring the gates out to their risers, or tie a pass gate to the far rail
            n_gate, p_gate = column.gates
            for device, net, slot in zip((nfet, pfet), (n_gate, p_gate), slots(column) * 2
                                         if n_gate == p_gate else slots(column)):
                pad = device.pads[0]
                sx, sy = x + slot, (pad[1] + pad[3]) / 2
                rect(cell, "met1", min(pad[0], sx - 0.16), pad[1], max(pad[2], sx + 0.16), pad[3])
                via1(cell, sx, sy, horizontal=True)
                if net in ("vss", "vdd"):
                    tie = p_bottom if net == "vdd" else n_top
                    rect(cell, "met2", sx - RISER_WIDTH / 2, min(sy, tie), sx + RISER_WIDTH / 2, max(sy, tie))
                    via1(cell, sx, tie, horizontal=True)
                else:
                    self.pin(net, sx, sy)


# assign and draw the tracks

def grid(low, high):
    first = math.ceil((low - RSB_Y) / TRACK_PITCH - 1e-6)
    last = math.floor((high - RSB_Y) / TRACK_PITCH + 1e-6)
    return [round(RSB_Y + k * TRACK_PITCH, 3) for k in range(first, last + 1)]


def assign(stripe, ports):
    """Give each port its own line and every other net of a stripe the lowest free line."""
    taken = {}
    for net in sorted(stripe.risers, key=lambda net: (net not in ports, stripe.span[net][0])):
        low, high = stripe.span[net]
        for y in [ports[net]] if net in ports else stripe.lines:
            if all(high + TRACK_SPACE < a or low - TRACK_SPACE > b for a, b in taken.get(y, [])):
                taken.setdefault(y, []).append((low, high))
                stripe.tracks[net] = y
                break
        else:
            raise RuntimeError(f"no track for {net} between {low:.2f} and {high:.2f}")
    return len(taken)


# Land a riser on its track with a narrow met2 pad, because the two strips of a device sit
# only 0.44 um apart. The track itself encloses the via on met3.
def via2(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)


def build(lib):
    master = {name.removeprefix("clkgen_"): load(lib, FOLDER, name) for name in DEVICES}
    cell = gdstk.Cell("sbq_clkgen")
    pins = {}

    # place both stripes on one width
    south_x, south_end = place(SOUTH, master)
    north_x, north_end = place(NORTH, master)
    left, right = -RING_MARGIN - 0.29, max(south_end, north_end) + RING_MARGIN + 0.29
    south = Stripe(cell, SOUTH, master, south_x, 0.0, left, right)
    north = Stripe(cell, NORTH, master, north_x, south.p_ring[3] + RING_GAP, left, right)
    for stripe in (south, north):
        stripe.wire(cell)
    print(f"placed {len(SOUTH)} columns south and {len(NORTH)} north, rings {right - left:.2f} um wide")

    # keep each stripe's tracks inside it, so that no riser reaches the other stripe
    middle = south.p_ring[3] + RING_GAP / 2
    south.lines = grid(0.3, middle - 0.55)
    north.lines = grid(middle + 0.05, north.p_ring[3] + 0.2)
    west, east = left - 0.5, right + 0.5
    fixed = {net: round(RSB_Y + PORT_PITCH * (len(PORTS) - 1 - k), 3) for k, net in enumerate(PORTS)}

    # join nets that have pins in both stripes on met4, beside their westmost pin
    crossing = {}
    for net in set(south.risers) & set(north.risers):
        crossing[net] = min(x for stripe in (south, north) for x in stripe.risers[net]) + 0.3
    spots = sorted(crossing.values())
    assert all(b - a > 0.7 for a, b in zip(spots, spots[1:])), f"met4 risers too close: {crossing}"

    # give every net its span and track, a port's line running on to the east edge
    for stripe in (south, north):
        stripe.ports = {net: y for net, y in fixed.items() if net in stripe.risers and y in stripe.lines}
        for net, places in stripe.risers.items():
            xs = list(places) + ([crossing[net]] if net in crossing else [])
            low, high = min(xs) - 0.2, max(xs) + 0.2
            stripe.span[net] = (west if net in INPUTS else low, east if net in stripe.ports else high)
        used = assign(stripe, stripe.ports)
        print(f"{len(stripe.tracks)} nets on {used} of {len(stripe.lines)} lines,"
              f" ports {' '.join(stripe.ports)}")

    # draw the risers and the tracks
    for stripe in (south, north):
        for net, places in stripe.risers.items():
            y = stripe.tracks[net]
            for x, ys in places.items():
                rect(cell, "met2", x - RISER_WIDTH / 2, min(ys + [y]), x + RISER_WIDTH / 2, max(ys + [y]))
                via2(cell, x, y)
            low, high = stripe.span[net]
            width = PORT_WIDTH if net in stripe.ports else TRACK_WIDTH
            rect(cell, "met3", low, y - width / 2, high, y + width / 2)
            if net in crossing:
                via3(cell, crossing[net], y)
            if net in stripe.ports:
                label(cell, pins, net, "met3", east - PORT_WIDTH / 2, y)
            if net in INPUTS:
                label(cell, pins, net, "met3", west + 0.3, y)
    missing = set(PORTS) - set(south.ports) - set(north.ports)
    assert not missing, f"no line for {sorted(missing)}"
    for net, x in crossing.items():
        ys = [south.tracks[net], north.tracks[net]]
        rect(cell, "met4", x - 0.15, min(ys) - 0.19, x + 0.15, max(ys) + 0.19)

    # join the vss rings on the west side and the vdd rings on the east side
    for name, x, rings in (("vss", left + 0.145, (south.n_ring, north.n_ring)),
                           ("vdd", right - 0.145, (south.p_ring, north.p_ring))):
        ys = [(ring[1] + ring[3]) / 2 for ring in rings]
        rect(cell, "met2", x - 0.15, ys[0] - 0.6, x + 0.15, ys[1] + 0.6)
        for y in ys:
            for dy in (-0.4, 0.0, 0.4):
                via1(cell, x, y + dy)
    label(cell, pins, "vss", "met1", (left + right) / 2, south.n_ring[1] + 0.145)
    label(cell, pins, "vdd", "met1", (left + right) / 2, south.p_ring[3] - 0.145)

    # move the origin to the lower left corner
    (x0, y0), _ = cell.bounding_box()
    shift(cell, -x0, -y0)
    return cell, {name: (layer, round(x - x0, 3), round(y - y0, 3)) for name, (layer, x, y) in pins.items()}


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "sbq_clkgen.gds")
    make_devices(FOLDER, DEVICES)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell, pins = build(lib)
    lib.add(cell)
    strip_labels(lib, "sbq_clkgen")
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    lib.write_gds(target)
    _, (width, height) = cell.bounding_box()
    print(f"wrote {target}: sbq_clkgen {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    for name, (layer, x, y) in pins.items():
        print(f"  pin {name} on {layer} at ({x}, {y})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
