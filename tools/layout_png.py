#!/usr/bin/env python3
"""Render a layout to a small PNG for the documents, with its ports named beside it:
layout_png.py LAYOUT.gds OUT.png [WIDTH]."""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def ports(path):
    """Each label of the top cell once, at its first place, in um."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            found.setdefault(text.string, (text.x, text.y))
    return top.dbbox(), found


def render(path, picture, width=640):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    box, labels = ports(path)
    view = lay.LayoutView()
    view.load_layout(str(path))
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    with tempfile.TemporaryDirectory() as folder:
        bare = Path(folder) / "bare.png"
        view.save_image(str(bare), width, height)
        image = plot.imread(str(bare))

    # each port named beyond the edge it lies nearest, in order along that edge
    margin = 0.22 * max(box.width(), box.height())
    figure, axes = plot.subplots(figsize=(width / 100 * 1.5, height / 100 * 1.6), dpi=100)
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top))
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    for name, (x, y) in labels.items():
        distance = {"left": x - box.left, "right": box.right - x, "top": box.top - y, "bottom": y - box.bottom}
        sides[min(distance, key=distance.get)].append(name)
    for side, names in sides.items():
        upright = side in ("left", "right")
        names.sort(key=lambda name: labels[name][1 if upright else 0])
        for order, name in enumerate(names):
            share = (order + 0.5) / len(names)
            if upright:
                place = (box.left - 0.8 * margin if side == "left" else box.right + 0.8 * margin, box.bottom + share * box.height())
                align = {"ha": "right" if side == "left" else "left", "va": "center"}
            else:
                place = (box.left + share * box.width(), box.top + 0.6 * margin if side == "top" else box.bottom - 0.6 * margin)
                align = {"ha": "center", "va": "bottom" if side == "top" else "top"}
            axes.annotate(name, xy=labels[name], xytext=place, fontsize=9, **align,
                          arrowprops={"arrowstyle": "-", "color": "0.3", "linewidth": 0.6})
            axes.plot(*labels[name], marker="o", markersize=2.5, color="black")
    axes.set_xlim(box.left - margin, box.right + margin)
    axes.set_ylim(box.bottom - margin, box.top + margin)
    axes.set_xlabel("um")
    axes.tick_params(labelsize=7)
    axes.set_title(f"{Path(path).stem}, {box.width():.1f} x {box.height():.1f} um", fontsize=9)
    figure.tight_layout()
    with tempfile.TemporaryDirectory() as folder:
        full = Path(folder) / "full.png"
        figure.savefig(full, dpi=100)
        # a palette of 64 colours keeps the committed picture small
        from PIL import Image
        Image.open(full).convert("RGB").quantize(64).save(picture, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    if not Path(sys.argv[1]).is_file():
        sys.exit(f"layout_png: {sys.argv[1]}: no such file")
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 640)
