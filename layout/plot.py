import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn bottom first: (layer, datatype, colour, alpha)
LAYERS = [
    ((70, 20), "#4a7fbf", 0.45),   # met3 bottom plates
    ((89, 44), "#d9a33b", 0.55),   # capm top plates
    ((65, 20), "#3f9f4f", 0.9),    # diffusion
    ((66, 20), "#c0392b", 0.9),    # poly
    ((68, 20), "#7f5fbf", 0.6),    # met1 tracks
    ((69, 20), "#e67e9f", 0.6),    # met2 drops
]


def polygons(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    region.merge()
    scale = layout.dbu
    # Trapezoids, so the ring and other shapes with holes stay hollow
    return [[(point.x * scale, point.y * scale) for point in part.each_point()]
            for polygon in region.each() for part in polygon.decompose_trapezoids()]


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.top_cell()
    box = cell.dbbox()

    figure, axes = plt.subplots(figsize=(7.0, 7.0 * box.height() / box.width() + 0.4), dpi=110)
    for layer, colour, alpha in LAYERS:
        axes.add_collection(PolyCollection(polygons(layout, cell, layer), facecolors=colour,
                                           edgecolors="none", alpha=alpha))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {box.width():.0f} um x {box.height():.0f} um", fontsize=10)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
