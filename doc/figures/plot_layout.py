"""Writes rxcore_layout.png from build/gds/rxcore.gds (run `make layout` first).

Run from the project root: python3 doc/figures/plot_layout.py [GDS] [PNG]
"""

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn bottom to top, (layer, datatype): name, colour, opacity
LAYERS = [
    ((64, 20), "n-well", "#c8c8c8", 0.5),
    ((65, 20), "diffusion", "#2ca02c", 0.6),
    ((65, 44), "tap", "#98df8a", 0.6),
    ((86, 20), "poly resistor", "#f7b6d2", 0.5),
    ((66, 20), "poly", "#d62728", 0.7),
    ((68, 20), "met1", "#1f77b4", 0.35),
    ((69, 20), "met2", "#9467bd", 0.35),
    ((70, 20), "met3", "#ff7f0e", 0.35),
    ((89, 44), "MIM", "#8c564b", 0.6),
    ((71, 20), "met4", "#17becf", 0.35),
]


def main(gds="build/gds/rxcore.gds", png="doc/figures/rxcore_layout.png"):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    figure, axes = plt.subplots(figsize=(5.0, 6.4))
    for (number, datatype), name, colour, alpha in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()] for polygon in region.each()]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    box = top.dbbox()
    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"rxcore, {box.width():.1f} x {box.height():.1f} um", fontsize=10)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


if __name__ == "__main__":
    main(*sys.argv[1:])
