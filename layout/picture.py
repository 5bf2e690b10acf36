#!/usr/bin/env python3
"""Renders build/gds/CELL.gds to doc/CELL_layout.png with the kit's layer colours."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(cell, longest=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(ROOT / f"build/gds/{cell}.gds"), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.bbox()
    scale = longest / max(box.width(), box.height())
    width, height = round(box.width() * scale) + 40, round(box.height() * scale) + 40
    view.save_image(str(ROOT / f"doc/{cell}_layout.png"), width, height)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["core"]:
        render(name)
