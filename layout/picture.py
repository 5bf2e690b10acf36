#!/usr/bin/env python3
"""Renders build/gds/core.gds to doc/core_layout.png with the kit's layer colours."""
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(str(ROOT / "build/gds/core.gds"), True)
view.load_layer_props(str(LAYER_PROPERTIES))
view.max_hier()
view.zoom_fit()
view.save_image(str(ROOT / "doc/core_layout.png"), 1400, 520)
