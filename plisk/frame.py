"""Row frame check."""

import argparse
import csv
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit
from .kit import ROOT, ROW_HEIGHT, SITE_WIDTH, KitError

EDGE_TABLE = ROOT / "kit" / "edges.csv"

LAYERS = {name: kit.LAYERS[name] for name in ("NWell", "pSD", "nSD", "Activ", "Metal1")}
BOUNDARY = (189, 4)

# Any drawn edge, width or centre against the kit's figure (um)
EDGE_TOLERANCE = 0.005

# Cell height and width against the row and the site grid (um)
GRID_TOLERANCE = 0.0

COLUMNS = ["cell", "width", "layer", "zone", "y_bottom", "y_top", "x_left", "x_right", "whole"]


@dataclass(frozen=True)
class Band:
    layer: str
    zone: str
    y_bottom: float
    y_top: float
    x_left: float
    x_right: float
    whole: bool


@dataclass(frozen=True)
class KitFrame:
    row_height: float
    site_width: float
    nwell_bottom: float
    nwell_top: float
    nwell_overhang: float
    psd_tie_band: tuple
    psd_pmos_band_bottom: float
    psd_pmos_band_top: float
    psd_overhang: float
    rail_width: float
    vss_rail_centre: float
    vdd_rail_centre: float
    substrate_tie_band: tuple
    nwell_tie_band: tuple


# Measurement

def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def y_intervals(region):
    spans = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in region.each())
    merged = []
    for bottom, top in spans:
        if merged and bottom <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], top)
        else:
            merged.append([bottom, top])
    return [tuple(span) for span in merged]


def slab(bottom, top, reach=10**7):
    return db.Region(db.Box(-reach, bottom, reach, top))


def region_bands(region, layer, zone, width, dbu):
    bands = []
    for bottom, top in y_intervals(region):
        part = region & slab(bottom, top)
        box = part.bbox()
        bands.append(Band(
            layer, zone,
            round(bottom * dbu, 4), round(top * dbu, 4),
            round(box.left * dbu, 4), round((box.right - width) * dbu, 4),
            part.area() == box.area(),
        ))
    return bands


def full_width_intervals(region, width, height):
    # Keep the heights at which the boundary box minus Metal1 leaves no hole
    reach = height
    holes = db.Region(db.Box(0, -reach, width, height + reach)) - region
    covered = []
    y = -reach
    for bottom, top in y_intervals(holes):
        if bottom > y:
            covered.append((y, bottom))
        y = max(y, top)
    if y < height + reach:
        covered.append((y, height + reach))
    return covered


def cell_boundary(layout, cell):
    region = layer_region(layout, cell, BOUNDARY)
    if region.is_empty():
        return None
    return region.bbox()


def measure(layout, cell, boundary):
    """Bands of one cell in um, with x relative to the boundary box."""
    dbu = layout.dbu
    width = boundary.width()
    height = boundary.height()
    shift = db.ICplxTrans(1.0, 0, False, -boundary.left, -boundary.bottom)
    regions = {name: layer_region(layout, cell, layer).transformed(shift) for name, layer in LAYERS.items()}
    bands = []

    # NWell and pSD over the whole cell
    for name in ("NWell", "pSD"):
        bands += region_bands(regions[name], name, "cell", width, dbu)

    # Metal1 rails
    zones = {}
    for bottom, top in full_width_intervals(regions["Metal1"], width, height):
        if bottom <= 0 <= top:
            zone = "VSS"
        elif bottom <= height <= top:
            zone = "VDD"
        else:
            zone = "cell"
        part = regions["Metal1"] & slab(bottom, top)
        bands += region_bands(part, "Metal1", zone, width, dbu)
        if zone != "cell":
            zones[zone] = slab(bottom, top)

    # Tie layers under the rails
    for zone in ("VSS", "VDD"):
        if zone not in zones:
            continue
        for name in ("Activ", "nSD"):
            bands += region_bands(regions[name] & zones[zone], name, zone, width, dbu)

    return bands, regions, zones


# Edge table

def read_table(path=EDGE_TABLE):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no edge table")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != COLUMNS:
        raise KitError(f"{path}: the first row is not the column header {','.join(COLUMNS)}")
    rows = []
    for number, record in enumerate(csv.DictReader(lines), start=2):
        try:
            if None in record or None in record.values():
                raise ValueError("wrong number of fields")
            if record["whole"] not in ("yes", "no"):
                raise ValueError(f"whole is {record['whole']!r}")
            rows.append({
                "cell": record["cell"],
                "width": float(record["width"]),
                "band": Band(
                    record["layer"], record["zone"],
                    float(record["y_bottom"]), float(record["y_top"]),
                    float(record["x_left"]), float(record["x_right"]),
                    record["whole"] == "yes",
                ),
            })
        except ValueError as error:
            raise KitError(f"{path}: data row {number - 1} does not parse ({error})") from None
    if not rows:
        raise KitError(f"{path}: no data rows")
    return rows


def main_value(values, what):
    counts = Counter(values).most_common()
    if not counts:
        raise KitError(f"edge table has no {what}")
    if len(counts) > 1 and counts[0][1] == counts[1][1]:
        raise KitError(f"edge table has no single main {what}: {counts[0][0]} and {counts[1][0]} are equally common")
    return counts[0][0]


def kit_frame(table=EDGE_TABLE):
    rows = read_table(table)
    cells = {}
    for row in rows:
        cells.setdefault(row["cell"], []).append(row["band"])

    def pick(layer, zone):
        return [band for bands in cells.values() for band in bands if band.layer == layer and band.zone == zone]

    nwell = pick("NWell", "cell")
    rails = pick("Metal1", "VSS") + pick("Metal1", "VDD")
    psd_tie = [band for band in pick("pSD", "cell") if band.y_bottom <= 0 <= band.y_top]
    psd_pmos = []
    for bands in cells.values():
        upper = [band for band in bands if band.layer == "pSD" and band.zone == "cell" and band.y_bottom > 0]
        if upper:
            psd_pmos.append(max(upper, key=lambda band: band.y_top))

    return KitFrame(
        row_height=ROW_HEIGHT,
        site_width=SITE_WIDTH,
        nwell_bottom=main_value([band.y_bottom for band in nwell], "NWell bottom"),
        nwell_top=main_value([band.y_top for band in nwell], "NWell top"),
        nwell_overhang=main_value([-band.x_left for band in nwell] + [band.x_right for band in nwell], "NWell overhang"),
        psd_tie_band=main_value([(band.y_bottom, band.y_top) for band in psd_tie], "pSD tie band"),
        psd_pmos_band_bottom=main_value([band.y_bottom for band in psd_pmos], "pSD PMOS band bottom"),
        psd_pmos_band_top=main_value([band.y_top for band in psd_pmos], "pSD PMOS band top"),
        psd_overhang=main_value([-band.x_left for band in psd_tie + psd_pmos] + [band.x_right for band in psd_tie + psd_pmos], "pSD overhang"),
        rail_width=main_value([round(band.y_top - band.y_bottom, 4) for band in rails], "rail width"),
        vss_rail_centre=main_value([round((band.y_bottom + band.y_top) / 2, 4) for band in pick("Metal1", "VSS")], "VSS rail centre"),
        vdd_rail_centre=main_value([round((band.y_bottom + band.y_top) / 2, 4) for band in pick("Metal1", "VDD")], "VDD rail centre"),
        substrate_tie_band=main_value([(band.y_bottom, band.y_top) for band in pick("Activ", "VSS")], "substrate tie band"),
        nwell_tie_band=main_value([(band.y_bottom, band.y_top) for band in pick("Activ", "VDD")], "NWell tie band"),
    )


# Check

def bands_text(count):
    return "one band" if count == 1 else f"{count} bands"


def near(value, target, tolerance=EDGE_TOLERANCE):
    return abs(value - target) <= tolerance + 1e-9


def check_bands(bands, regions, zones, width, height, dbu, frame):
    failures = []

    def um(value):
        return f"{value:.3f} um"

    def edge(what, value, target):
        if not near(value, target):
            failures.append(f"{what} is {um(value)}, the kit's is {um(target)}")

    # Height and site grid
    if not near(height * dbu, frame.row_height, GRID_TOLERANCE):
        failures.append(f"cell height is {um(height * dbu)}, the row is {um(frame.row_height)}")
    sites = width * dbu / frame.site_width
    if width <= 0 or not near(round(sites) * frame.site_width, width * dbu, GRID_TOLERANCE):
        failures.append(f"cell width {um(width * dbu)} is not a whole number of {um(frame.site_width)} sites")

    # NWell
    nwell = [band for band in bands if band.layer == "NWell"]
    if len(nwell) != 1:
        failures.append(f"NWell is in {bands_text(len(nwell))}, the kit's is in one")
    else:
        band = nwell[0]
        if not band.whole:
            failures.append("NWell band is notched, it must be one rectangle across the cell")
        edge("NWell bottom", band.y_bottom, frame.nwell_bottom)
        edge("NWell top", band.y_top, frame.nwell_top)
        edge("NWell left overhang", -band.x_left, frame.nwell_overhang)
        edge("NWell right overhang", band.x_right, frame.nwell_overhang)

    # pSD bands
    psd = [band for band in bands if band.layer == "pSD"]
    tie_bottom, tie_top = frame.psd_tie_band
    nmos = regions["pSD"] & slab(round((tie_top + EDGE_TOLERANCE) / dbu), round(frame.nwell_bottom / dbu))
    if not nmos.is_empty():
        failures.append(f"pSD covers {nmos.area() * dbu * dbu:.4f} um2 of the NMOS band "
                        f"(y {um(tie_top)} to {um(frame.nwell_bottom)}), it must cover none")
    if len(psd) != 2:
        failures.append(f"pSD is in {bands_text(len(psd))}, the kit's is in two (substrate tie and PMOS)")
    else:
        tie, pmos = psd
        for name, band, bottom, top in (("tie", tie, tie_bottom, tie_top),
                                        ("PMOS", pmos, frame.psd_pmos_band_bottom, frame.psd_pmos_band_top)):
            if not band.whole:
                failures.append(f"pSD {name} band is notched, it must be one rectangle across the cell")
            edge(f"pSD {name} band bottom", band.y_bottom, bottom)
            edge(f"pSD {name} band top", band.y_top, top)
            edge(f"pSD {name} band left overhang", -band.x_left, frame.psd_overhang)
            edge(f"pSD {name} band right overhang", band.x_right, frame.psd_overhang)

    # Metal1 rails
    for zone, centre in (("VSS", frame.vss_rail_centre), ("VDD", frame.vdd_rail_centre)):
        rails = [band for band in bands if band.layer == "Metal1" and band.zone == zone]
        if not rails:
            failures.append(f"no Metal1 {zone} rail across the whole cell width at y = {um(centre)}")
            continue
        rail = rails[0]
        edge(f"{zone} rail width", rail.y_top - rail.y_bottom, frame.rail_width)
        edge(f"{zone} rail centre", (rail.y_top + rail.y_bottom) / 2, centre)
        edge(f"{zone} rail left end", rail.x_left, 0.0)
        edge(f"{zone} rail right end", rail.x_right, 0.0)

    # Ties under the rails
    # Fall back to the kit's rail position when the cell lacks a rail, so that a missing tie is still reported.
    for zone, centre in (("VSS", frame.vss_rail_centre), ("VDD", frame.vdd_rail_centre)):
        if zone not in zones:
            half = frame.rail_width / 2
            zones[zone] = slab(round((centre - half) / dbu), round((centre + half) / dbu))
    substrate = regions["Activ"] & regions["pSD"] & zones["VSS"]
    if substrate.is_empty():
        failures.append("no substrate tie (Activ inside pSD) under the VSS rail")
    well = (regions["Activ"] - regions["pSD"]) & regions["NWell"] & zones["VDD"]
    if well.is_empty():
        failures.append("no NWell tie (Activ without pSD, inside NWell) under the VDD rail")

    return failures


def check(gds, cell_name, table=EDGE_TABLE):
    """Failures of one cell against the kit's frame. An empty list means the frame holds."""
    try:
        frame = kit_frame(table)
        layout = kit.read_gds(gds)
    except KitError as error:
        return [str(error)]
    if not layout.has_cell(cell_name):
        return [f"{gds}: no cell {cell_name}"]
    cell = layout.cell(cell_name)

    boundary = cell_boundary(layout, cell)
    if boundary is None:
        return [f"{cell_name}: no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]}), so the frame cannot be placed"]
    failures = []
    if boundary.left != 0 or boundary.bottom != 0:
        failures.append(f"prBoundary starts at ({boundary.left * layout.dbu:.3f}, {boundary.bottom * layout.dbu:.3f}), "
                        "it must start at the origin")

    bands, regions, zones = measure(layout, cell, boundary)
    failures += check_bands(bands, regions, zones, boundary.width(), boundary.height(), layout.dbu, frame)
    return [f"{cell_name}: {failure}" for failure in failures]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plisk.frame", description="Check a cell against the kit's row frame.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--table", type=Path, default=EDGE_TABLE, help="edge table (default kit/edges.csv)")
    args = parser.parse_args(argv)

    failures = check(args.gds, args.cell, args.table)
    for failure in failures:
        print(failure)
    if failures:
        return 1
    print(f"{args.cell}: frame holds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
