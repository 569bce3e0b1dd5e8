#!/usr/bin/env python3
"""Renders a GDS layout into a small PNG for the docs."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 600
MAX_HEIGHT = 600


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)

    properties = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    try:
        view.load_layer_props(str(properties), True)
    except RuntimeError as error:
        print(f"layout_png: default layer colours, {properties} did not load ({error})")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise SystemExit(f"{gds}: empty layout")
    box = box.enlarged(box.width() / 40, box.height() / 40)
    scale = min(WIDTH / box.width(), MAX_HEIGHT / box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_png.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
