#!/usr/bin/env python3
"""Draws the core's GDS as a small PNG for the documents (doc/layout.png)."""

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, colour, opacity, from the bottom up
STYLE = [
    ((64, 20), "#d9d9a0", 0.5, "n-well"),
    ((65, 20), "#3a9a3a", 0.8, "diffusion"),
    ((65, 44), "#7a5a2a", 0.8, "tap"),
    ((66, 20), "#d03030", 0.8, "poly"),
    ((67, 20), "#8a5ac8", 0.5, "li1"),
    ((68, 20), "#3060d0", 0.45, "met1"),
    ((69, 20), "#d070c0", 0.6, "met2"),
    ((70, 20), "#30b0b0", 0.35, "met3"),
    ((89, 44), "#207070", 0.35, "MIM"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    library = gdstk.read_gds(args.gds)
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"{args.gds}: expected one top cell, found {len(tops)}")
    cell = tops[0].copy("plot")
    cell.flatten()
    shapes = {}
    for polygon in cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    figure, axes = plt.subplots(figsize=(6.4, 8.4), dpi=110)
    for layer, colour, alpha, name in STYLE:
        if layer in shapes:
            axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(f"core, {x1 - x0:.0f} um x {y1 - y0:.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
