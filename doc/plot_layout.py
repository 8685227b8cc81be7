#!/usr/bin/env python3
"""Plot the drawn array.

Renders build/layout/pulkey_array.gds with the kit's layer colours into
doc/array_layout.png: the whole array on the left and one pair of cells on
the right. Run from the project root after `make layout`:
    $PYTHON_EXE doc/plot_layout.py
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "pulkey_array.gds"
PNG = ROOT / "doc" / "array_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
# Show the drawing layers only: diffusion, tap, poly, contacts, li, metals, n-well
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)}
WIDTH, HEIGHT = 900, 640


def render(view, box, width, height):
    """One image of box."""
    view.zoom_box(box)
    return view.get_pixels_with_options(width, height, 0, 1, 0.0, box)


def main():
    if not GDS.exists():
        sys.exit(f"error: no {GDS.relative_to(ROOT)}; run make layout")
    print(f"plot_layout: read {GDS.relative_to(ROOT)}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.max_hier()
    view.load_layer_props(str(LAYERS))
    # Hide the marker and implant layers
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    top = view.active_cellview().layout().top_cell()
    whole = top.dbbox()
    # Frame one mirrored pair of cells at the array's left end
    cell = view.active_cellview().layout().cell("pfcam_cell").dbbox()
    pair = db.DBox(-0.5, -cell.height(), cell.width() + 0.5, cell.height())
    left = render(view, whole, WIDTH // 2, HEIGHT)
    right = render(view, pair, WIDTH // 2, HEIGHT)
    # Join the two images side by side
    image = lay.PixelBuffer(WIDTH, HEIGHT)
    for x in range(WIDTH // 2):
        for y in range(HEIGHT):
            image.set_pixel(x, y, left.pixel(x, y))
            image.set_pixel(x + WIDTH // 2, y, right.pixel(x, y))
    image.write_png(str(PNG))
    print(f"plot_layout: wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} KB "
          f"(array {whole.width():.1f} x {whole.height():.1f} um, cell {cell.width():.2f} x {cell.height():.2f} um)")


if __name__ == "__main__":
    main()
