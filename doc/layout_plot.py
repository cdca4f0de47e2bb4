#!/usr/bin/env python3
# Layout pictures of the drawn cells

import glob
import os
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Layers drawn, bottom up, with their colours
LAYERS = [
    ("nwell", (64, 20), "#c8c8c8"),
    ("diff", (65, 20), "#2ca02c"),
    ("tap", (65, 44), "#98df8a"),
    ("poly", (66, 20), "#d62728"),
    ("li", (67, 20), "#9467bd"),
    ("met1", (68, 20), "#1f77b4"),
    ("met2", (69, 20), "#ff7f0e"),
    ("met3", (70, 20), "#17becf"),
    ("capm", (89, 44), "#e377c2"),
    ("met4", (71, 20), "#8c564b"),
]


def polygons(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    scale = layout.dbu
    return [[(point.x * scale, point.y * scale) for point in polygon.each_point_hull()] for polygon in region.each()]


def render(path, out, width_px=700):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    if top is None:
        raise RuntimeError(f"{path}: no top cell")
    box = top.dbbox()
    if box.empty():
        raise RuntimeError(f"{path}: the top cell is empty")

    # size the figure to the cell's aspect ratio
    dpi = 100
    width_in = width_px / dpi
    height_in = max(1.5, width_in * box.height() / box.width() + 0.6)
    figure, axes = plt.subplots(figsize=(width_in, height_in), dpi=dpi)
    drawn = 0
    for name, layer, colour in LAYERS:
        shapes = polygons(layout, top, layer)
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=name))
            drawn += len(shapes)
    if drawn == 0:
        raise RuntimeError(f"{path}: none of the plotted layers holds a shape")
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}, {box.width():.1f} by {box.height():.1f} um", fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"layout_plot: {path} -> {out}")


def main(cells):
    paths = sorted(glob.glob(os.path.join(ROOT, "build", "gds", "*.gds")))
    if cells:
        paths = [os.path.join(ROOT, "build", "gds", f"{cell}.gds") for cell in cells]
    if not paths:
        raise SystemExit("layout_plot: no GDS in build/gds; run make gds first")
    for path in paths:
        if not os.path.exists(path):
            raise SystemExit(f"layout_plot: {path} is missing; run make gds first")
        cell = os.path.splitext(os.path.basename(path))[0]
        render(path, os.path.join(ROOT, "doc", f"layout_{cell}.png"))


if __name__ == "__main__":
    main(sys.argv[1:])
