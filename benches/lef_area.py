#!/usr/bin/env python3
"""Row cell area from LEF"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROW_HEIGHT = 3.78
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


class LefError(Exception):
    pass


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LefError("PDK_ROOT is not set, so the kit's LEF cannot be found")
    return Path(root) / KIT_LEF


def width(path, cell):
    """Width in um of one row cell, from the SIZE line of its MACRO."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such LEF file")
    text = path.read_text(errors="replace")

    # Find the one MACRO of this name
    name = re.escape(cell)
    macros = re.findall(rf"(?ms)^\s*MACRO\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", text)
    if len(macros) != 1:
        raise LefError(f"{path}: {len(macros)} complete MACRO {cell} blocks, not one")

    # Read its SIZE
    sizes = [line.strip() for line in macros[0].splitlines() if line.split()[:1] == ["SIZE"]]
    if len(sizes) != 1:
        raise LefError(f"{path}: MACRO {cell} has {len(sizes)} SIZE lines, not one")
    match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", sizes[0])
    try:
        across, high = float(match[1]), float(match[2])
    except (TypeError, ValueError):
        raise LefError(f"{path}: SIZE line of {cell} does not parse: {sizes[0]}") from None

    # Hold it to the kit's row
    if not (math.isfinite(across) and across > 0):
        raise LefError(f"{path}: {cell} is {across} um wide")
    if abs(high - ROW_HEIGHT) > 1e-6:
        raise LefError(f"{path}: {cell} is {high} um high, not a {ROW_HEIGHT} um row cell")
    return across


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print width_um and area_um2 of a row cell from its LEF.")
    parser.add_argument("cell")
    parser.add_argument("--lef", help="LEF file (default: the kit's sg13g2_stdcell.lef)")
    args = parser.parse_args(argv)

    # Print the figures with no number when the LEF cannot be read, so that no row takes a zero
    try:
        across = width(args.lef or kit_lef(), args.cell)
    except (LefError, OSError) as error:
        print(f"lef_area: {error}", file=sys.stderr)
        print("width_um = ")
        print("area_um2 = ")
        return 0
    print(f"width_um = {round(across, 6)}")
    print(f"area_um2 = {round(across * ROW_HEIGHT, 6)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
