"""Draws doc/layout.png, a picture of the built sorva_bgr GDS with the kit's layer colours (make plots)."""

import os
import sys
from pathlib import Path

import pya

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
GDS = Path("build/gds/sorva_bgr.gds")
OUT = Path("doc/layout.png")

if not GDS.is_file():
    sys.exit(f"layout_picture.py: {GDS} is missing, run make layout first")

view = pya.LayoutView()
view.load_layout(str(GDS))
properties = PDK / "libs.tech/klayout/tech/sg13g2.lyp"
if properties.is_file():
    view.load_layer_props(str(properties))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(str(OUT), 900, 840)
print(f"wrote {OUT}", file=sys.stderr)
