"""Render a drawn cell from build/layout/CELL.gds to doc/CELL_layout.png with the PDK's layer colours.

Run with the Python that has the klayout module, from the project root:
    $PYTHON_EXE doc/render_layout.py cds
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1100  # pixels; the height follows the cell's aspect ratio

# Marker and text layers that only clutter a small picture
HIDDEN = {(81, 4), (81, 23), (93, 44), (94, 20), (122, 16), (235, 4)}


def render(cell, gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"{gds}: no cell {cell}")
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(str(png), WIDTH, height)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    gds = Path("build/layout") / f"{arguments.cell}.gds"
    if not gds.is_file():
        print(f"{gds}: no such file (make layout)", file=sys.stderr)
        return 1
    render(arguments.cell, gds, Path("doc") / f"{arguments.cell}_layout.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
