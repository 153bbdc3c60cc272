#!/usr/bin/env python3
# =============================================================================
# render_layout.py : drawn blocks from GDS to PNG
# =============================================================================
"""Renders build/layout/CELL.gds to doc/CELL_layout.png with the kit's layer
colours. Run with $PYTHON_EXE, which has the klayout module."""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ("hacbor_amp", "hacbor_bias", "hacbor_hyst", "hacbor_divider", "hacbor_tsw")
SIZE = 800


def render(cell, layer_props):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"render_layout: {gds} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    if layer_props:
        view.load_layer_props(layer_props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    aspect = box.height() / max(box.width(), 1e-9)
    width, height = (SIZE, int(SIZE * aspect)) if aspect <= 1 else (int(SIZE / aspect), SIZE)
    target = ROOT / "doc" / f"{cell}_layout.png"
    view.save_image(str(target), max(width, 200), max(height, 200))
    print(f"render_layout: {target.relative_to(ROOT)}")


def main(cells):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("render_layout: PDK_ROOT is not set")
    layer_props = pathlib.Path(pdk) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not layer_props.is_file():
        raise SystemExit(f"render_layout: {layer_props} is missing")
    for cell in cells or CELLS:
        render(cell, str(layer_props))


if __name__ == "__main__":
    main(sys.argv[1:])
