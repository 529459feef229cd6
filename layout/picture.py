#!/usr/bin/env python3
"""Draws doc/ring_core.png from build/layout/ring_core.gds (make gds). The PNG is generated; this script is its source.

usage: $PYTHON_EXE layout/picture.py [GDS] [PNG]
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# drawn layers only: labels, pins and the kit's marker layers would hide the devices
SHOWN = {1, 5, 6, 8, 10, 19, 29, 30, 31, 36, 44, 49, 50, 66, 67, 125, 126, 128}


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/ring_core.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/ring_core.png"
    if not gds.is_file():
        sys.exit(f"picture: {gds} is missing: make gds")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        info = db.LayerInfo.from_string(layer.source)
        layer.visible = info.layer in SHOWN and info.datatype == 0
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 560, 840)


if __name__ == "__main__":
    main()
