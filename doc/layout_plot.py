#!/usr/bin/env python3
# Layout pictures of the drawn cells

import json
import os
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = os.path.dirname(os.path.abspath(os.path.dirname(__file__)))
OUT = os.path.join(ROOT, "doc", "plots")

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
LABEL_LAYERS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]
NET_COLOURS = {"tailp": "#e6194b", "tailn": "#911eb4", "vctrl": "#000000", "dump": "#008080"}
N_WELL = (64, 20)
DIFF = (65, 20)


def polygons(layout, top, layer, window=None):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    if window is not None:
        region &= db.Region(window.to_itype(layout.dbu))
    scale = layout.dbu
    # Cut each polygon to a simple one, so that a ring keeps its hole.
    return [[(point.x * scale, point.y * scale) for point in polygon.to_simple_polygon().each_point()]
            for polygon in region.each()]


def port_labels(layout, top):
    found = []
    for layer in LABEL_LAYERS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                found.append((text.string, text.x, text.y))
    return found


def device_rows(layout, top):
    """Bands of diffusion inside and outside the n-well, as (kind, box), for a cell drawn without a record."""
    scale = layout.dbu
    well = db.Region(top.begin_shapes_rec(layout.find_layer(*N_WELL))).merged()
    diff = db.Region(top.begin_shapes_rec(layout.find_layer(*DIFF))).merged()
    rows = []
    for kind, part in (("PMOS", diff & well), ("NMOS", diff - well)):
        if part.is_empty():
            continue
        box = part.bbox()
        rows.append((kind, [box.left * scale, box.bottom * scale, box.right * scale, box.top * scale]))
    return rows


def draw(axes, layout, top, window=None):
    drawn = 0
    for name, layer, colour in LAYERS:
        shapes = polygons(layout, top, layer, window)
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.4, label=name))
            drawn += len(shapes)
    return drawn


def mark_rows(axes, rows, box, size):
    for text, (x1, y1, x2, y2) in rows:
        if x2 < box.left or x1 > box.right or y2 < box.bottom or y1 > box.top:
            continue
        axes.plot([x1, x2, x2, x1, x1], [y1, y1, y2, y2, y1], color="#404040", linewidth=0.6, linestyle=":")
        axes.text(max(x1, box.left), min(y2, box.top), " " + text, fontsize=size, va="bottom", ha="left",
                  color="#202020", bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.7, "pad": 0.5})


def mark_nets(axes, nets, box, size):
    for net, segments in nets.items():
        colour = NET_COLOURS.get(net, "#000000")
        first = True
        longest = None
        for x1, y1, x2, y2 in segments:
            axes.plot([x1, x2], [y1, y2], color=colour, linewidth=1.6 if y1 == y2 else 0.9,
                      label=net if first else None)
            first = False
            shown = (max(x1, box.left), y1, min(x2, box.right))
            inside = box.bottom < y1 < box.top
            if y1 == y2 and inside and (longest is None or shown[2] - shown[0] > longest[2] - longest[0]):
                longest = shown
        if longest and longest[2] > longest[0]:
            axes.text((longest[0] + longest[2]) / 2, longest[1], net, fontsize=size, color=colour, ha="center",
                      va="bottom", fontweight="bold",
                      bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.7, "pad": 0.3})


def render(path, out, record=None, window=None, width_px=900, title=None):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    if top is None:
        raise RuntimeError(f"{path}: no top cell")
    box = top.dbbox()
    if box.empty():
        raise RuntimeError(f"{path}: the top cell is empty")
    if window is not None:
        box = box & window

    # size the figure to the shown area
    dpi = 100
    width_in = width_px / dpi
    height_in = max(2.2, width_in * box.height() / box.width() * 0.85 + 0.9)
    figure, axes = plt.subplots(figsize=(width_in, height_in), dpi=dpi)
    if draw(axes, layout, top, window) == 0:
        raise RuntimeError(f"{path}: none of the plotted layers holds a shape")

    # rows and nets from the drawing script's record, or rows from the wells and the port labels
    size = 7
    if record is not None:
        mark_rows(axes, [(f"{row['name']} {row['text']}", row["box"]) for row in record["rows"]], box, size)
        mark_nets(axes, record["nets"], box, size)
    else:
        mark_rows(axes, device_rows(layout, top), box, size)
        for text, x, y in port_labels(layout, top):
            axes.annotate(text, (x, y), fontsize=5, color="#000000", ha="left", va="bottom")

    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um", fontsize=7)
    name = title or f"{top.name}, {top.dbbox().width():.1f} by {top.dbbox().height():.1f} um"
    axes.set_title(f"{name}\nfrom {os.path.relpath(path, ROOT)} by doc/layout_plot.py", fontsize=8)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    print(f"layout_plot: {os.path.relpath(path, ROOT)} -> {os.path.relpath(out, ROOT)}")


def read_record(cell):
    path = os.path.join(ROOT, "build", "gds", f"{cell}.json")
    if not os.path.exists(path):
        return None
    with open(path) as handle:
        record = json.load(handle)
    if "rows" not in record or "nets" not in record:
        raise RuntimeError(f"{path}: no rows or nets in the record")
    return record


def close_up(record):
    """Window round the switch rows and the tail rows under them."""
    boxes = [row["box"] for row in record["rows"] if row["name"] in ("r1", "r2", "r3", "r4")]
    if len(boxes) != 4:
        raise RuntimeError("the record lacks the switch and tail rows")
    switches = [row["box"] for row in record["rows"] if row["name"] in ("r2", "r3")]
    middle = (min(b[0] for b in switches) + max(b[2] for b in switches)) / 2
    return db.DBox(middle - 45, min(b[1] for b in boxes) - 3, middle + 45, max(b[3] for b in boxes) + 3)


def main(cells):
    os.makedirs(OUT, exist_ok=True)
    cells = cells or ["pfd", "cp"]
    for cell in cells:
        path = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"layout_plot: {path} is missing; run make gds first")
        record = read_record(cell)
        render(path, os.path.join(OUT, f"layout_{cell}.png"), record)
        if record is not None and cell == "cp":
            render(path, os.path.join(OUT, "layout_cp_switches.png"), record, window=close_up(record),
                   width_px=800, title="cp, switch pairs over their tails")


if __name__ == "__main__":
    main(sys.argv[1:])
