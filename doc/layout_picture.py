"""Draws the pictures of the built leaf cells in doc/ with the kit's layer colours (make plots)."""

import os
import sys
from pathlib import Path

import pya

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# cell, picture, width and height in pixels
PICTURES = [
    ("sorva_bgr", "doc/layout.png", 900, 860),
    ("sorva_startup", "doc/layout_startup.png", 900, 180),
    ("sorva_comp", "doc/layout_comp.png", 600, 520),
]

for cell, picture, width, height in PICTURES:
    gds = Path(f"build/gds/{cell}.gds")
    if not gds.is_file():
        sys.exit(f"layout_picture.py: {gds} is missing, run make layout first")
    view = pya.LayoutView()
    view.load_layout(str(gds))
    properties = PDK / "libs.tech/klayout/tech/sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(picture, width, height)
    print(f"wrote {picture}", file=sys.stderr)
