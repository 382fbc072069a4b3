#!/usr/bin/env python3
# ============================================================================
# plot_layout.py: PNG picture of a drawn cell
# ============================================================================
"""Renders build/layout/CELL.gds to doc/layout_CELL.png with the PDK's layer colours.

Run with the Python that carries the klayout module ($PYTHON_EXE), from the
project's root: python layout/plot_layout.py CELL [CELL ...]
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LIMIT_BYTES = 150_000

# Fill and marker layers hide the devices at this size
HIDDEN = {(51, 0), (63, 0), (189, 4), (235, 4), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)}


def render(cell, width, out_folder):
    gds = Path("build/layout") / f"{cell}.gds"
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no layout, build it first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "1")
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    layout = view.cellview(0).layout()
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            node.visible = False
            view.set_layer_properties(properties, node)
        properties.next()

    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-6)))
    out_folder.mkdir(parents=True, exist_ok=True)
    png = out_folder / f"layout_{cell}.png"

    # Shrink until the picture stays under the size limit
    while True:
        view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
        if png.stat().st_size <= LIMIT_BYTES or width <= 400:
            break
        width, height = int(width * 0.8), int(height * 0.8)
    return png, width, height


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    for cell in arguments.cells:
        png, width, height = render(cell, arguments.width, arguments.out)
        print(f"{png}: {width} x {height}, {png.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
