#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot.py  Picture of a drawn cell from its GDS
# ------------------------------------------------------------------------------
import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch, Polygon

# ==== Layers shown ==============================================================
LAYERS = [
    ((65, 20), "diffusion", "#2e8b57", 0.45),
    ((65, 44), "tap",       "#8fbc8f", 0.45),
    ((66, 20), "poly",      "#d62728", 0.45),
    ((66, 13), "poly resistor", "#7f3f00", 0.35),
    ((67, 20), "li1",       "#1f3fbf", 0.30),
    ((68, 20), "met1",      "#9467bd", 0.35),
    ((69, 20), "met2",      "#ff9f1c", 0.35),
]


def main():
    parser = argparse.ArgumentParser(description="Picture of a drawn cell")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args()

    cell = gdstk.read_gds(args.gds).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    height = 7.0
    fig, ax = plt.subplots(figsize=(height * (x1 - x0) / (y1 - y0) + 1.8, height))

    for (layer, datatype), _, colour, alpha in LAYERS:
        for polygon in cell.get_polygons(layer=layer, datatype=datatype):
            ax.add_patch(Polygon(polygon.points, closed=True, facecolor=colour,
                                 edgecolor="none", alpha=alpha))
    for label in cell.labels:
        if (label.layer, label.texttype) == (68, 5):
            ax.annotate(label.text, label.origin, fontsize=6, ha="center", va="center",
                        color="black", weight="bold")

    ax.set_xlim(x0 - 0.5, x1 + 0.5)
    ax.set_ylim(y0 - 0.5, y1 + 0.5)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    ax.legend(handles=[Patch(facecolor=c, alpha=a, label=n) for _, n, c, a in LAYERS],
              loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.text(0.01, 0.01, f"layout/plot.py from {args.gds} (make layout-plots), as drawn",
             fontsize=6)
    args.png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.png, dpi=110)


if __name__ == "__main__":
    main()
