# Miller capacitor tile

import os
import subprocess
import sys
import tempfile

import gdstk

LAYER = {
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "capm2": (97, 44),
}
TEXT = {"met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# Both MIM layers measure 1.78 fF/um2 and 0.055 um of edge growth at ff_hot, so 20 units a
# layer at 27.2 um give 52.9 pF there (59.8 pF at tt, 67.2 pF at ss_cold).
SIDE = 27.2
COLUMNS = 5
ROWS = 4

# Keep the plates 1.5 um apart, because the KLayout deck's capm.2b grows every bottom plate
# by 0.14 um and wants 1.2 um between them.
GAP = 1.5

# Set the sheet margins around the capacitor edges
MET4_MARGIN = 0.4
MET3_MARGIN = 1.0
MET5_MARGIN = -0.08

# Size the out via field south of the array and the pin tabs on the north edge
ISLAND_GAP = 1.2
ISLAND_HEIGHT = 3.0
PIN_REACH = 2.0
PIN_WIDTH = 2.0

PINS = {}
BBOX = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             *LAYER[layer]))


def via_array(cell, layer, x0, y0, x1, y1, size, pitch):
    """Fill a box with as many vias as fit, centred."""
    nx = int((x1 - x0 - size) / pitch + 1e-9) + 1
    ny = int((y1 - y0 - size) / pitch + 1e-9) + 1
    sx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
    sy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
    for a in range(nx):
        for b in range(ny):
            x, y = sx + a * pitch, sy + b * pitch
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw_devices(folder, side):
    """Draw one cap_mim_m3_1 and one cap_mim_m3_2 with Magic into folder/mim1.gds and mim2.gds."""
    lines = []
    for name, kind in (("mim1", "cap_mim_m3_1"), ("mim2", "cap_mim_m3_2")):
        device = f"sky130::sky130_fd_pr__{kind}"
        lines += [
            f"load {name} -silent",
            f"{device}_draw [dict merge [{device}_defaults] {{w {side} l {side}}}]",
            f"gds write {os.path.join(folder, name)}.gds",
        ]
    lines.append("quit -noprompt")
    script = os.path.join(folder, "devices.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    print(f"drawing cap_mim_m3_1 and cap_mim_m3_2 at {side} um with Magic")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script],
                   cwd=folder, check=True, capture_output=True, timeout=300)


def inside(box, outer):
    return (box[0][0] >= outer[0][0] - 1e-6 and box[0][1] >= outer[0][1] - 1e-6
            and box[1][0] <= outer[1][0] + 1e-6 and box[1][1] <= outer[1][1] + 1e-6)


def device_cell(path, name, cap, via, top):
    """Copy a generator cell's capacitor, its contacts and its top plate, centred on the capacitor.

    The generator's bottom-plate contact on the east side is left out, because the stack
    joins its bottom plates with sheets and the contact would short the middle plate.
    """
    master = gdstk.read_gds(path).cells[0]
    shapes = {key: [p for p in master.polygons if (p.layer, p.datatype) == LAYER[key]]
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


def label(cell, pins, name, layer, x, y):
    cell.add(gdstk.Label(name, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    pins[name] = (layer, x, y)


def build_miller(lib, name="sbq_miller", side=SIDE, columns=COLUMNS, rows=ROWS):
    """Stacked MIM tile between zero (met4) and out (met3), pins on the north edge.

    Every unit is a cap_mim_m3_1 with a cap_mim_m3_2 over the same area. The middle met4
    plate is zero, and the met3 and met5 plates around it are out.
    """
    with tempfile.TemporaryDirectory() as folder:
        draw_devices(folder, side)
        lower = device_cell(os.path.join(folder, "mim1.gds"), f"{name}_m3_1", "capm", "via3", "met4")
        upper = device_cell(os.path.join(folder, "mim2.gds"), f"{name}_m3_2", "capm2", "via4", "met5")
    lib.add(lower, upper)
    cell = gdstk.Cell(name)
    pins = {}
    pitch = side + GAP
    half = side / 2

    # place the units, both layers on one centre
    for i in range(columns):
        for j in range(rows):
            cell.add(gdstk.Reference(lower, (i * pitch, j * pitch)))
            cell.add(gdstk.Reference(upper, (i * pitch, j * pitch)))
    west, east = -half, (columns - 1) * pitch + half
    south, north = -half, (rows - 1) * pitch + half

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

    # bring zero and out to the north edge over the first and last columns
    edge = north + MET3_MARGIN + PIN_REACH
    zero_x, out_x = 0.0, (columns - 1) * pitch
    if columns == 1:
        zero_x, out_x = -half / 2, half / 2
    rect(cell, "met4", zero_x - PIN_WIDTH / 2, north, zero_x + PIN_WIDTH / 2, edge)
    rect(cell, "met3", out_x - PIN_WIDTH / 2, north, out_x + PIN_WIDTH / 2, edge)
    label(cell, pins, "zero", "met4", zero_x, edge - PIN_WIDTH / 2)
    label(cell, pins, "out", "met3", out_x, edge - PIN_WIDTH / 2)

    # move the lower left corner to the origin
    (x0, y0), (x1, y1) = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.translate(-x0, -y0)
    for item in cell.labels + cell.references:
        item.origin = (item.origin[0] - x0, item.origin[1] - y0)
    PINS[name] = {pin: (layer, round(x - x0, 3), round(y - y0, 3))
                  for pin, (layer, x, y) in pins.items()}
    BBOX[name] = (0.0, 0.0, round(x1 - x0, 3), round(y1 - y0, 3))
    lib.add(cell)
    return cell


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "sbq_miller.gds")
    columns = int(sys.argv[2]) if len(sys.argv) > 2 else COLUMNS
    rows = int(sys.argv[3]) if len(sys.argv) > 3 else ROWS
    name = os.path.splitext(os.path.basename(target))[0]
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    build_miller(lib, name, columns=columns, rows=rows)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    lib.write_gds(target)
    width, height = BBOX[name][2], BBOX[name][3]
    print(f"wrote {target}: {name}, {columns} x {rows} units of {SIDE} um on each MIM layer, "
          f"{width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    for pin, (layer, x, y) in PINS[name].items():
        print(f"  pin {pin} on {layer} at ({x}, {y})")


if __name__ == "__main__":
    sys.exit(main())
