"""Layout picture of the drawn core."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layers drawn, bottom first: (layer, datatype), colour, name
LAYERS = [
    ((64, 20), "#c8e6c9", "nwell"),
    ((65, 20), "#66bb6a", "diffusion"),
    ((66, 20), "#e53935", "poly"),
    ((67, 20), "#8d6e63", "li1"),
    ((68, 20), "#1e88e5", "met1"),
    ((69, 20), "#ab47bc", "met2"),
    ((70, 20), "#26a69a", "met3"),
    ((89, 44), "#ffb300", "MIM"),
    ((71, 20), "#5c6bc0", "met4"),
    ((72, 20), "#757575", "met5"),
]


def main() -> int:
    source, target = sys.argv[1], sys.argv[2]
    print(f"layout_png: reading {source}")
    library = gdstk.read_gds(source)
    top = library.top_level()[0]
    polygons = top.get_polygons()

    figure, axes = plt.subplots(figsize=(7, 6), dpi=110)
    for key, colour, name in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.45, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    figure.tight_layout()
    figure.savefig(target, metadata={"Software": "scripts/layout_png.py (make png)"})
    print(f"layout_png: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
