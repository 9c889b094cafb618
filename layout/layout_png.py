#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py   picture of the drawn array for the documents
# ------------------------------------------------------------------------------
"""Generates doc/layout.png from build/gds/tsc_array.gds with the kit's layer colours.

Run from the repository root after make gds: $PYTHON_EXE layout/layout_png.py
"""
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "tsc_array.gds"
PNG = ROOT / "doc" / "layout.png"
LYP = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
SIZE = (900, 640)


def main():
    gds = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    png = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else PNG
    if not gds.is_file():
        sys.exit(f"{gds} not found; run make gds first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LYP.is_file():
        view.load_layer_props(str(LYP))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *SIZE)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
