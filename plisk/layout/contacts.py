"""Contact count check"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kit import KitError, gds_cell
from .rules import diffusion_contacts, gate_contacts

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)


class ContactError(KitError):
    pass


@dataclass
class Finger:
    x: float
    y: float
    width: int
    length: int
    counts: dict
    expected: dict

    def short(self):
        return {side: (self.counts[side], self.expected[side])
                for side in self.counts if self.counts[side] != self.expected[side]}


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


read = gds_cell


def fingers(gds, cell_name):
    """Every MOS finger of a cell with its contacts counted and computed."""
    layout, cell = read(gds, cell_name)
    activ = region(layout, cell, ACTIV)
    poly = region(layout, cell, GATPOLY)
    index = layout.find_layer(*CONT)
    contacts = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    contacts.merged_semantics = False
    gates = (activ & poly).merged()
    diffusion = activ - poly
    diffusion_pieces = list(diffusion.each())
    result = []
    for gate in gates.each():
        box = gate.bbox()
        if not gate.is_box():
            raise ContactError(f"gate at {box} is not a rectangle")
        width, length = box.height(), box.width()
        counts, expected = {}, {}

        # Count contacts on the diffusion each side of the gate
        for side, x in (("left", box.left - 1), ("right", box.right + 1)):
            piece = next((part for part in diffusion_pieces
                          if part.inside(db.Point(x, box.center().y))), None)
            if piece is None:
                raise ContactError(f"gate at {box} has no diffusion on its {side}")
            part = db.Region(piece)
            counts[side] = contacts.inside(part).count()
            expected[side] = diffusion_contacts(piece.bbox().height())

        # Count contacts on the poly island, one bridge shared among its gates (two, or four on a shared bridge)
        island_region = poly.interacting(db.Region(gate))
        on_island = gates.inside(island_region).count()
        counts["gate"] = contacts.inside(island_region - activ).count() / on_island
        expected["gate"] = gate_contacts(length) / on_island
        result.append(Finger(box.center().x * layout.dbu, box.center().y * layout.dbu, width, length, counts, expected))
    return result


def check(gds, cell_name):
    """Failures of one cell; an empty list means every finger has its full count."""
    try:
        found = fingers(gds, cell_name)
    except KitError as error:
        return [str(error)]
    if not found:
        return [f"{cell_name}: no MOS finger found"]
    failures = []
    for finger in sorted(found, key=lambda item: (item.y, item.x)):
        for side, (count, expected) in finger.short().items():
            failures.append(f"{cell_name}: finger at ({finger.x:.3f}, {finger.y:.3f}) um has {count:g} contacts "
                            f"on its {side}, the rules allow {expected:g}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plisk.layout.contacts",
                                     description="Count the contacts of every finger against the rules.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    failures = check(args.gds, args.cell)
    for failure in failures:
        print(failure)
    if failures:
        return 1
    print(f"{args.cell}: {len(fingers(args.gds, args.cell))} fingers, every one with its full contact count")
    return 0


if __name__ == "__main__":
    sys.exit(main())
