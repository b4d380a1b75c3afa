"""Write doc/CELL_layout.png from build/layout/CELL.gds; run with $PYTHON_EXE, which has klayout."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    cell = parser.parse_args(argv).cell
    gds = Path("build/layout") / f"{cell}.gds"
    if not gds.is_file():
        print(f"{gds}: no such file, run make layout", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(PROPERTIES))
    top = view.cellview(0).layout().cell(cell)
    if top is None:
        print(f"{gds}: no cell {cell}", file=sys.stderr)
        return 1
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    view.save_image(str(Path("doc") / f"{cell}_layout.png"), WIDTH, int(WIDTH * box.height() / box.width()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
