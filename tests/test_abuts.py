"""Kit neighbours named for signoff's abutment check"""

import os
import re
import tomllib
from pathlib import Path

import pytest

from plisk import frame

ROOT = Path(__file__).parent.parent


def abuts():
    return tomllib.loads((ROOT / "signoff" / "plisk.toml").read_text())["library"]["abuts"]


def largest(layer, side):
    """Kit cells with the largest overhang of a layer past one side, ties included."""
    reach = {}
    for row in frame.read_table():
        band = row["band"]
        if band.layer == layer:
            value = -band.x_left if side == "left" else band.x_right
            reach[row["cell"]] = max(value, reach.get(row["cell"], value))
    most = max(reach.values())
    return {cell for cell, value in reach.items() if value == most}, most


@pytest.mark.parametrize("layer", ["NWell", "pSD"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_largest_overhangs_are_neighbours(layer, side):
    cells, most = largest(layer, side)
    print(f"{layer} {side}: {sorted(cells)} at {most} um", flush=True)
    assert cells <= set(abuts())


def test_flow_fill_cells_are_neighbours():
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set, so the platform's fill cells cannot be read"
    config = Path(home) / "platforms" / "ihp-sg13g2" / "config.mk"
    match = re.search(r"^export FILL_CELLS \??= *(.+)$", config.read_text(), re.MULTILINE)
    assert match, f"{config}: no FILL_CELLS line"
    fills = match.group(1).split()
    print(f"FILL_CELLS: {fills}", flush=True)
    assert fills and set(fills) <= set(abuts())


def test_every_neighbour_is_a_kit_cell():
    cells = {row["cell"] for row in frame.read_table()}
    assert set(abuts()) <= cells
