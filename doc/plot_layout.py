# ----------------------------------------------------------------------------
# plot_layout.py  core layout PNG from the built GDS
# ----------------------------------------------------------------------------
# python3 doc/plot_layout.py build/layout/rct_tunecore.gds doc/layout_tunecore.png

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

TOP = "rct_tunecore"

# Metal5 is left out: the grounded bottom-plate sheet would hide the array.
LAYERS = [
    ("NWell",     (31, 0),  "#c8e6c9", 0.6),
    ("Activ",     (1, 0),   "#2e7d32", 0.9),
    ("GatPoly",   (5, 0),   "#d32f2f", 0.9),
    ("Metal1",    (8, 0),   "#1565c0", 0.45),
    ("Metal2",    (10, 0),  "#8e24aa", 0.45),
    ("Metal3",    (30, 0),  "#ef6c00", 0.45),
    ("Metal4",    (50, 0),  "#00897b", 0.45),
    ("TopMetal1", (126, 0), "#795548", 0.35),
]


def polygons(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    scale = layout.dbu
    return [[(point.x * scale, point.y * scale) for point in polygon.resolved_holes().each_point_hull()]
            for polygon in region.each()]


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(TOP)
    if cell is None:
        sys.exit(f"{gds} has no cell {TOP}")
    box = cell.dbbox()

    figure, axes = plt.subplots(figsize=(6.4, 6.4))
    for name, layer, colour, alpha in LAYERS:
        shapes = polygons(layout, cell, layer)
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    axes.set_xlim(box.left - 2, box.right + 2)
    axes.set_ylim(box.bottom - 2, box.top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{TOP}: {box.width():.1f} um x {box.height():.1f} um = {box.width() * box.height():.0f} um2", fontsize=10)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(*sys.argv[1:])
