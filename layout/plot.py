#------------------------------------------------------------------------------
# plot.py
# Picture of the drawn core for the datasheet
#------------------------------------------------------------------------------

import sys

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# Drawn bottom to top, cuts left out
STYLE = [
    ((64, 20), "nwell",      "#c8c8ff", 1.0),
    ((65, 20), "diffusion",  "#3fa34d", 1.0),
    ((65, 44), "tap",        "#8fd18f", 1.0),
    ((79, 20), "poly resistor marker", "#f2d7a6", 0.6),
    ((66, 20), "poly",       "#d0312d", 0.8),
    ((67, 20), "li",         "#7f5fbf", 0.5),
    ((68, 20), "met1",       "#2f6fdf", 0.5),
    ((69, 20), "met2",       "#e09a1f", 0.6),
    ((70, 20), "met3",       "#5fbfbf", 0.35),
    ((89, 44), "MIM",        "#404040", 0.35),
]

def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    library = gdstk.read_gds(sys.argv[1])
    top = library.top_level()
    if len(top) != 1:
        sys.exit(f"{sys.argv[1]}: expected one top cell, found {len(top)}")
    shapes = {}
    for polygon in top[0].get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    if not shapes:
        sys.exit(f"{sys.argv[1]}: no shapes")

    figure, axes = plt.subplots(figsize=(8, 6), dpi=110)
    for key, name, colour, alpha in STYLE:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    (x0, y0), (x1, y1) = top[0].bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top[0].name}, {x1 - x0:.0f} um x {y1 - y0:.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(sys.argv[2])

if __name__ == "__main__":
    main()
