#!/usr/bin/env python3
"""Writes doc/mdac_layout.png from build/gds/mdac.gds with the kit's layer colours (run with $PYTHON_EXE)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "mdac.gds"
PNG = ROOT / "doc" / "mdac_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if not GDS.exists():
        sys.exit(f"layout_png: {GDS} is missing; run `make layout` first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(PNG), 1200, 400)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
