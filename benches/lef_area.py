#!/usr/bin/env python3
"""Row cell area from LEF"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plisk import kit  # noqa: E402


def width(path, cell):
    """Width in um of one row cell, from the SIZE line of its MACRO."""
    across, high = kit.lef_size(path, cell)

    # Hold it to the kit's row
    if not (math.isfinite(across) and across > 0):
        raise kit.KitError(f"{path}: {cell} is {across} um wide")
    if abs(high - kit.ROW_HEIGHT) > 1e-6:
        raise kit.KitError(f"{path}: {cell} is {high} um high, not a {kit.ROW_HEIGHT} um row cell")
    return across


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print width_um and area_um2 of a row cell from its LEF.")
    parser.add_argument("cell")
    parser.add_argument("--lef", help="LEF file (default: the kit's sg13g2_stdcell.lef)")
    args = parser.parse_args(argv)

    # Print the figures with no number when the LEF cannot be read, so that no row takes a zero
    try:
        across = width(args.lef or kit.ref("sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"), args.cell)
    except (kit.KitError, OSError) as error:
        print(f"lef_area: {error}", file=sys.stderr)
        print("width_um = ")
        print("area_um2 = ")
        return 0
    print(f"width_um = {round(across, 6)}")
    print(f"area_um2 = {round(across * kit.ROW_HEIGHT, 6)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
