#!/usr/bin/env python3
import argparse
from pathlib import Path

import bias
import cds
import follower
import preamp
from schematic import schematic_text, symbol_text

XSCHEM = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description="Write the .sch and .sym files of the leaf cells.")
    parser.add_argument("folder", nargs="?", type=Path, default=XSCHEM)
    folder = parser.parse_args().folder
    folder.mkdir(parents=True, exist_ok=True)
    for group in (bias, follower, cds, preamp):
        for cell in group.CELLS:
            (folder / (cell.name + ".sch")).write_text(schematic_text(cell))
            (folder / (cell.name + ".sym")).write_text(symbol_text(cell))


if __name__ == "__main__":
    main()
