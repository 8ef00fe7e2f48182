#!/usr/bin/env python3
"""Render a layout to a small PNG for the documents: layout_png.py LAYOUT.gds OUT.png [WIDTH]."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(layout, picture, width=640):
    view = lay.LayoutView()
    view.load_layout(str(layout))
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(120, round(width * box.height() / box.width())) if box.width() > 0 else width
    view.save_image(str(picture), width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    if not Path(sys.argv[1]).is_file():
        sys.exit(f"layout_png: {sys.argv[1]}: no such file")
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 640)
