#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tiq_array.py  Picture of the drawn array for the notes
# ----------------------------------------------------------------------------
"""Renders build/layout/tiq_array.gds to doc/tiq_array_layout.png with KLayout."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout" / "tiq_array.gds"
PICTURE = ROOT / "doc" / "tiq_array_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 1600


def main():
    if not LAYOUT.is_file():
        sys.exit(f"error: {LAYOUT.relative_to(ROOT)} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT), True)
    if PROPERTIES.is_file():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(str(PICTURE), WIDTH, height, 0, 0, 0, box, False)
    print(f"plot_tiq_array: {PICTURE.relative_to(ROOT)}, {WIDTH} x {height} px, {PICTURE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
